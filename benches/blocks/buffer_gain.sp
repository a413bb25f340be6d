buffer_gain: follower gain into 50 fF and sink headroom at the corner's own tank common mode
.include benches/blocks/core_bias.spice
.param vcm=1.0 swing=0.15 f0=2.45e9

* BUFFER UNDER TEST
* 300 mV peak differential about the common mode, through 20 ohm
vbuffer vbuf 0 {vdd}
vdrivep drivep 0 sin({vcm} {swing} {f0})
vdriven driven 0 sin({vcm} {-swing} {f0})
rdrivep drivep inp 20
rdriven driven inn 20
xbuffer inp inn outp outn nbias en vbuf 0 vco_buffer
coutp outp 0 50f
coutn outn 0 50f

.options maxstep=2p
.save v(outp) v(outn) v(inp) v(inn) i(vbuffer) v(xbuffer.sinkp) v(tankp)

.control
op
let cm = v(tankp)
echo "vcm_v = $&cm"
alterparam vcm = $&cm
reset
tran 2p 6n
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
meas tran out_high max output from=3n to=6n
meas tran out_low min output from=3n to=6n
meas tran in_high max input from=3n to=6n
meas tran in_low min input from=3n to=6n
meas tran out_cm avg v(outp) from=3n to=6n
meas tran out_min min v(outp) from=3n to=6n
meas tran sink_min min v(xbuffer.sinkp) from=3n to=6n
meas tran sink_mean avg v(xbuffer.sinkp) from=3n to=6n
meas tran supply avg i(vbuffer) from=3n to=6n
let gain = (out_high - out_low) / (in_high - in_low)
let buf_mv = 500 * (out_high - out_low)
let out_cm_mv = 1e3 * out_cm
let headroom_mv = 1e3 * out_min
let sink_min_mv = 1e3 * sink_min
let i_buffer_ua = -1e6 * supply
let switch_mv = 1e3 * (out_cm - sink_mean)
echo "gain = $&gain"
echo "buf_mv = $&buf_mv"
echo "out_cm_mv = $&out_cm_mv"
echo "headroom_mv = $&headroom_mv"
echo "sink_min_mv = $&sink_min_mv"
echo "i_buffer_ua = $&i_buffer_ua"
echo "switch_mv = $&switch_mv"
.endc
.end
