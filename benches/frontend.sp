hs_term return loss and calibration residual

.option method=gear
.param cal_level=0

* SUPPLY, BIAS AND CONTROLS
vdda vdda 0 {vdd}
vcal cal 0 {cal_level*vdd}
ven en 0 {vdd}
vhalf half 0 0
iref 0 iref 50u
riref iref 0 10meg
xbias iref en ictle ifan idac11 idac10 idac9 idac8 idac7 idac6 idac5 idac4 idac3 idac2 idac1 idac0 vdda 0 hs_bias
* DAC reference loads, in place of the slicers' diodes
rdac0 idac0 0 10k
rdac1 idac1 0 10k
rdac2 idac2 0 10k
rdac3 idac3 0 10k
rdac4 idac4 0 10k
rdac5 idac5 0 10k
rdac6 idac6 0 10k
rdac7 idac7 0 10k
rdac8 idac8 0 10k
rdac9 idac9 0 10k
rdac10 idac10 0 10k
rdac11 idac11 0 10k

* PORT
* The port is 100 ohm differential behind DC blocks, as on a host board, and its current is sensed on the pad side of the blocks.
vportp portp 0 dc 0 ac 0.5 pwl(0 0 40p 0.4 760p 0.4 840p -0.4 1560p -0.4 1640p 0.4) r=40p
vportn portn 0 dc 0 ac -0.5 pwl(0 0 40p -0.4 760p -0.4 840p 0.4 1560p 0.4 1640p -0.4) r=40p
rportp portp blockp 50
rportn portn blockn 50
cblockp blockp sensep 100n
cblockn blockn sensen 100n
vsensep sensep rxp 0
vsensen sensen rxn 0

* FRONT END
xterm rxp rxn termp termn cal en vdda 0 hs_term
xctle termp termn ctlep ctlen ictle half vdda_ctle 0 hs_ctle
xfanout ctlep ctlen fanp fann ifan vdda_fanout 0 hs_fanout
* Each stage's supply current is its two tails, since its mirror diode draws from the bias.
vctle_supply vdda vdda_ctle 0
vfanout_supply vdda vdda_fanout 0
cslicerp fanp 0 172f
cslicern fann 0 172f

.control
set num_threads=1

* RETURN LOSS
ac lin 616 10e6 625e6
let zdiff = (v(rxp) - v(rxn)) / i(vsensep)
let gamma = (zdiff - 100) / (zdiff + 100)
let rl = -20 * log10(mag(gamma))
let worst = vecmin(rl)
echo "return_loss_db = $&worst"

* CALIBRATION RESIDUAL
* CAL is held high from the start and the first 4 ns are left out, so the residual is read once the ties have settled.
alterparam cal_level=1
reset
tran 5p 24n
let residual = v(termp) - v(termn)
let settled = time ge 4n
let cal_residual_mv = 1000 * vecmax(abs(residual) * settled)
echo "cal_residual_mv = $&cal_residual_mv"

* RUNNING OPERATING POINT
* CAL is still high from the residual run, and its ties hold the CTLE gates at VCM, their DC level in run too.
op

* TAIL CURRENTS
let ctle_tail_ua = 1e6 * i(vctle_supply) / 2
let fanout_tail_ua = 1e6 * i(vfanout_supply) / 2
echo "ctle_tail_ua = $&ctle_tail_ua"
echo "fanout_tail_ua = $&fanout_tail_ua"

* VCM IN IDLE
* The divider stays on with EN low, so the DC blocks keep the charge they had while running.
alter ven dc = 0
op
let idle_vcm_shift_mv = 1000 * abs((op1.v(rxp) + op1.v(rxn)) / 2 - (v(rxp) + v(rxn)) / 2)
echo "idle_vcm_shift_mv = $&idle_vcm_shift_mv"
.endc

.end
