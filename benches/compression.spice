* bolsplit single tone at 2.44 GHz, ptone dBm available from the 50 ohm source
.include ../circuit/bolsplit.spice
.include package.spice

* the run starts from the operating point, as the two-tone does
vsup supply 0 dc {vdd}
* peak emf of ptone dBm available from 50 ohm, with ptone set by the run
.param vtone = {sqrt(0.4)*10**(ptone/20)}
vtone emf 0 dc 0 sin 0 {vtone} 2.44g
xsrc emf src rfsource
xpkg src rfin emitter supply vcc gnd package
xdut rfin emitter outp outn vcc gnd bolsplit
xload outp outn gnd mixer_load

* klu, as in the two-tone
.option klu

.control
set num_threads=1
op
let isupply_ma = -i(vsup)*1e3
print isupply_ma
save v(outp) v(outn) v(emf) v(xdut.colp) v(xdut.coln) v(xdut.xbuf.col) v(xdut.xcore.xcore.b)
+ v(xdut.xcore.xcore.c1) v(xdut.xcore.xcore.b1) v(xdut.xcore.xcore.e4) v(xdut.xcore.xcore.b3)
* the gain settles within 0.01 dB by 250 ns at -10 dBm, so the last 50 ns (122 cycles) of 300 ns are kept
tran 2.5p 300n 250n 2.5p

* lowest collector-base voltages over the window
let vcb_q1 = v(xdut.xcore.xcore.c1) - v(xdut.xcore.xcore.b1)
let vcb_q3 = v(xdut.xcore.xcore.e4) - v(xdut.xcore.xcore.b3)
let vcb_q2 = v(xdut.colp) - v(xdut.xcore.xcore.b)
let vcb_q4 = v(xdut.coln) - v(xdut.xcore.xcore.b)
let vcb_qfp = v(xdut.xbuf.col) - v(xdut.colp)
let vcb_qfn = v(xdut.xbuf.col) - v(xdut.coln)
meas tran vcb_q1_min min vcb_q1 from=250n to=300n
meas tran vcb_q3_min min vcb_q3 from=250n to=300n
meas tran vcb_q2_min min vcb_q2 from=250n to=300n
meas tran vcb_q4_min min vcb_q4 from=250n to=300n
meas tran vcb_qfp_min min vcb_qfp from=250n to=300n
meas tran vcb_qfn_min min vcb_qfn from=250n to=300n

linearize v(outp) v(outn) v(emf)
write compression.raw v(outp) v(outn) v(emf)
.endc
.end
