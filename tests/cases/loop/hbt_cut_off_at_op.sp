hbt held in cut-off at the operating point, switched on in the transient
.include header.spice
vcc c 0 2
vb b 0 pwl(0 0 10p 0.85)
xq c b 0 0 npn13G2 Nx=1
.tran 1p 20p
.control
run
quit
.endc
.end
