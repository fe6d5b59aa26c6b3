* vref_ladder stand-in: VREF = VDDQ (1/6 + code/189), 0.10..0.30 V at 0.6 V, 1 kohm behind 20 pF.
.subckt vref_ladder vddq vref code5 code4 code3 code2 code1 code0 en vss
Bcode nc vss V = 32*(v(code5)>0.6) + 16*(v(code4)>0.6) + 8*(v(code3)>0.6) + 4*(v(code2)>0.6) + 2*(v(code1)>0.6) + (v(code0)>0.6)
Bv vi vss V = v(vddq) * (1/6 + v(nc)/189)
Rv vi vref 1k
Cv vref vss 20p
Rload vddq vss 6k
.ends vref_ladder
