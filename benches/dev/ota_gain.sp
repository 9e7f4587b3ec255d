Amplifier open-loop gain over the output range

.lib benches/dev/ota_corners.sp tt
.param vdd=1.8
.temp 27

.include cells/bias.spice
.include cells/ota_int.spice
.include cells/ota_cds.spice

* Supply and bench bias
vdd vdd 0 {vdd}
vref vref 0 0.5
ibias vdd ibias 5u
rbias vdd ibias 10meg
xbias ibias vbn vbnc vbp vbpc vdd 0 bias

* Open loop, differential input swept about VREF
vdiff inp vref 0
xint inp vref outint vbp vbpc vdd 0 ota_int
cint outint 0 3.6p
xcds inp vref outcds vbp vbpc vdd 0 ota_cds
ccds outcds 0 4p

.control
set num_threads=1
dc vdiff -2m 2m 2u
let gint = deriv(v(outint))
let gcds = deriv(v(outcds))
let top = v(vdd)[0] - 0.20
let topc = v(vdd)[0] - 0.25

* Gain where each output reaches its limits
meas dc gint_lo find gint when v(outint)=0.15
meas dc gint_hi find gint when v(outint)=top
meas dc gint_mid find gint when v(outint)=0.8
meas dc gcds_lo find gcds when v(outcds)=0.35
meas dc gcds_hi find gcds when v(outcds)=topc
meas dc gcds_mid find gcds when v(outcds)=0.8
let int_lo_db = db(gint_lo)
let int_hi_db = db(gint_hi)
let int_mid_db = db(gint_mid)
let cds_lo_db = db(gcds_lo)
let cds_hi_db = db(gcds_hi)
let cds_mid_db = db(gcds_mid)
let omin = minimum(v(outint))
let omax = maximum(v(outint))
let cmin = minimum(v(outcds))
let cmax = maximum(v(outcds))
echo "int_gain_0v15_db = $&int_lo_db" > build/dev/amps/ota_gain.txt
echo "int_gain_top_db = $&int_hi_db" >> build/dev/amps/ota_gain.txt
echo "int_gain_0v8_db = $&int_mid_db" >> build/dev/amps/ota_gain.txt
echo "cds_gain_0v35_db = $&cds_lo_db" >> build/dev/amps/ota_gain.txt
echo "cds_gain_top_db = $&cds_hi_db" >> build/dev/amps/ota_gain.txt
echo "cds_gain_0v8_db = $&cds_mid_db" >> build/dev/amps/ota_gain.txt
echo "int_out_min = $&omin" >> build/dev/amps/ota_gain.txt
echo "int_out_max = $&omax" >> build/dev/amps/ota_gain.txt
echo "cds_out_min = $&cmin" >> build/dev/amps/ota_gain.txt
echo "cds_out_max = $&cmax" >> build/dev/amps/ota_gain.txt
.endc
.end
