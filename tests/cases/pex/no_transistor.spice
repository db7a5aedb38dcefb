* a subcircuit with nothing in it
.subckt pad_channel in out vdd vss
.ends
