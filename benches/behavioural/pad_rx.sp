* pad_rx stand-in: 60 ohm termination and 200 fF at the pad, no ESD.
.subckt pad_rx pad out odt_en vdd vss
Rodt pad vss 60
Cpad pad vss 200f
Rout pad out 1
.ends pad_rx
