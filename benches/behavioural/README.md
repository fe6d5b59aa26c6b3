# Behavioural stand-ins

Stand-ins for the lane's leaf blocks, with the ports of `docs/interfaces.md`, used only to close the lane
before each block's transistor subcircuit existed, and to swap the blocks in one at a time
(`COIR_BEHAVIOURAL=dfe,deser2to8 make lane` runs those two as stand-ins). They are never listed in
`signoff/coir.toml`, and no figure of the specification comes from a run that uses one: `benches/lane/lane.py`
prints `behavioural_blocks` with their count whenever a stand-in is in the netlist.

Analog behaviour is written with B-sources and ideal elements, logic with XSPICE's digital primitives
(d_dff, d_tff, gates, bridges; d_cosim was tried first: Icarus runs one model a process, and the Verilator
build dropped the models' delays, see docs/design-notes.md). The delay stand-ins take their delay from
parameters that the lane script sets from the code (`beh_dly_td`, `beh_dsk_td`).
