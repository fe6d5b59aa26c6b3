* rx_bias stand-in: three ideal 20 uA sources out of the block.
.subckt rx_bias ibias_amp ibias_dqs ibias_dly en vdd vss
Iamp vdd ibias_amp 20u
Idqs vdd ibias_dqs 20u
Idly vdd ibias_dly 20u
.ends rx_bias
