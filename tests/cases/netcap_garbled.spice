* tools/netcap.py's tests: a capacitor line whose value is not a number (1.5x)
.subckt blk vss outp outn
Cw0 outp vss 1.2e-14
Cw1 outp outn 1.5x
.ends blk
