* Peak detector transfer: det minus detref against tank amplitude

.param vcm=1.05
.param amp_mv=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Iref ref_supply nbias 20u
Rref ref_supply nbias 10Meg
XD1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD3 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD4 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Ven en_drive 0 {vdd}
Ren en_drive en 100

* TANK DRIVE
* Each side swings amp_mv/2 about vcm, starting at 1 ns, so every run is a step
* from zero amplitude.
Vp drive_p 0 DC {vcm} AC 1 SIN({vcm} {amp_mv*0.5e-3} 2.45G 1n)
Vn drive_n 0 DC {vcm} AC 1 180 SIN({vcm} {-amp_mv*0.5e-3} 2.45G 1n)
Vcm drive_cm 0 {vcm}
Rp drive_p tankp 50
Rn drive_n tankn 50
Rcm drive_cm tankcm 50

Xdet tankp tankn tankcm det detref nbias en vdd 0 vco_detector

.save v(det) v(detref) v(drive_p) v(tankp) i(Vdd)

.control

* QUIESCENT CURRENT AND TANK LOAD
op
let idd = -i(Vdd)*1e6
let det_dc = v(det)*1000
echo "idd_ua = $&idd"
echo "det_dc_mv = $&det_dc"
ac lin 1 2.45G 2.45G
let y = (v(drive_p) - v(tankp))/50/v(tankp)
let cin = imag(y)/(2*pi*2.45e9)*1e15
echo "cin_ff = $&cin"

* AMPLITUDE STEPS
foreach a 0 100 200 275 300 325 400 450
  alterparam amp_mv = $a
  reset
  tran 5p 41n
  let reading = (v(det) - v(detref))*1000
  meas tran reading_mv avg reading from=36n to=41n
  set rd$a = "$&reading_mv"
  if $a = 300
    * Take the last crossing of the 97 % line, because the ripple on det
    * crosses it several times on the way up.
    let band = 0.97*reading_mv
    meas tran tsettle when reading=band cross=last
    let settle = (tsettle - 1n)*1e9
    set settle_ns = "$&settle"
  end
end

echo "det_a0_mv = $rd0"
echo "det_a100_mv = $rd100"
echo "det_a200_mv = $rd200"
echo "det_a300_mv = $rd300"
echo "det_a400_mv = $rd400"
echo "det_a450_mv = $rd450"
* Slope from the runs either side of 300 mV
let slope = ($rd325 - $rd275)/50
echo "slope_300 = $&slope"
echo "settle_ns = $settle_ns"

.endc
.end
