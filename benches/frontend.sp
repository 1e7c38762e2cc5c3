hs_term return loss and calibration residual

.option method=gear

* SUPPLY AND CONTROLS
vdda vdda 0 {vdd}
vcal cal 0 pwl(0 0 1n 0)
ven en 0 {vdd}
vhalf half 0 0
ictle vdda ictle 50u
ifan vdda ifan 50u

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
xctle termp termn ctlep ctlen ictle half vdda 0 hs_ctle
xfanout ctlep ctlen fanp fann ifan vdda 0 hs_fanout
cslicerp fanp 0 172f
cslicern fann 0 172f

.control
set num_threads=1

* RETURN LOSS
ac dec 100 10e6 625e6
let zdiff = (v(rxp) - v(rxn)) / i(vsensep)
let gamma = (zdiff - 100) / (zdiff + 100)
let rl = -20 * log10(mag(gamma))
let worst = vecmin(rl)
echo "return_loss_db = $&worst"

* CALIBRATION RESIDUAL
* CAL is raised before the pattern and the first 4 ns are left out, so the residual is read once the ties have settled.
alter vcal pwl = [ 0 1.2 1 1.2 ]
tran 5p 24n
let residual = v(termp) - v(termn)
meas tran residual_max max residual from=4n to=24n
meas tran residual_min min residual from=4n to=24n
let cal_residual_mv = 1000 * max(abs(residual_max), abs(residual_min))
echo "cal_residual_mv = $&cal_residual_mv"
.endc

.end
