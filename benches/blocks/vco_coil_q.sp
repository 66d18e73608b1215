q of the coil at the carrier and of the tail inductor at twice the carrier
.include header.spice
.include netlist.spice

* coil driven differentially, centre tap grounded
xcoil p n 0 0 coil
iin n p dc 0 ac 1

* tail inductor seen from the emitter node, its far end on the 3 pf tail capacitor
xlx 0 e 0 tail_inductor
ie 0 e dc 0 ac 1

.control
ac lin 1 16g 16g
let coil_q = imag(v(p,n))/real(v(p,n))
let coil_l_nh = imag(v(p,n))/(2*pi*16e9)*1e9
echo "coil_q_16g = $&coil_q"
echo "coil_l_nh = $&coil_l_nh"
ac lin 1 32g 32g
let tail_q = imag(v(e))/real(v(e))
let tail_l_ph = imag(v(e))/(2*pi*32e9)*1e12
echo "tail_q_32g = $&tail_q"
echo "tail_l_ph = $&tail_l_ph"
quit
.endc
.end
