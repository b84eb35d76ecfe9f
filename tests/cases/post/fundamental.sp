* Stand-in for the fundamental-LO bench: two generator tones and two IF tones of known amplitude
* The tests write params.spice with the amplitudes of each case (tests/test_fundamental_post.py)
.include params.spice

* generator with both tones in series on node emf
.subckt gen pin
vwanted emf between dc 0 sin(0 {wanted_emf} 5.22e9)
vfundamental between 0 dc 0 sin(0 {fundamental_emf} 2.63e9 0 0 40)
rsource emf pin 50
rpin pin 0 50
.ends

* IF pair on a 20 MHz common mode that must cancel
vcm if_n 0 dc 0.9 sin(0.9 0.05 20e6)
vwanted_if if_p mid dc 0 sin(0 {wanted_if} 20e6 0 0 30)
vfundamental_if mid if_n dc 0 sin(0 {fundamental_if} 30e6 0 0 70)

xrf rf gen
.save v(if_p) v(if_n) v(xrf.emf)

.control
tran 2p 120n 0 2p
set filetype=binary
write fundamental.raw
.endc
.end
