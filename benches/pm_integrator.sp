* Integrator loop gain and phase margin

* Break the loop between sum and suma with a Tian probe, one copy of the circuit per phase.
* Bench DC path for the integrating copy: 100 Mohm from out_int to sum and a photocurrent that centres
* out_int near 0.9 V. Its corner lies near 1 kHz, far below the crossover.
.param rdc=100e6 vcentre=0.9
.param ibench={(vref - vcentre)/rdc - (vpd - vref)/1e9}

.include benches/lib/loop_copy.spice

* Blocks of the loop that a configuration may not supply; signoff drops the copies it does supply
.include cells/bias.spice
.include cells/ota_cds.spice
.include cells/cds.spice

* supplies and levels
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
Vref vref_src 0 {vref}
Vpd vpd 0 {vpd}

* reset: int_rst, int_gnd and int_park closed, double sampling in auto-zero
Xcopy_r vdd vref_src vpd out_int_r out_r sum_r suma_r s_r s_r
+ low high high low high high high high low high low high loop_copy ipd=0
Vprobe_r suma_r sum_r dc 0 ac 1
Iprobe_r 0 sum_r dc 0 ac 0

* signal: int_in and int_fb closed, code 63, double sampling tracking
Xcopy_s vdd vref_src vpd out_int_s out_s sum_s suma_s s_s s_s
+ high low low high low low low high low low high high loop_copy ipd={ibench}
Vprobe_s suma_s sum_s dc 0 ac 1
Iprobe_s 0 sum_s dc 0 ac 0

* bench DC paths, open at the crossover
Rdc_int_s out_int_s sum_s {rdc}
Rdc_cds_s out_s s_s {rdc}

.control
set num_threads=1

* check the operating point
op
echo "reset operating point: out_int $&v(out_int_r) V"
echo "signal operating point: out_int $&v(out_int_s) V, out $&v(out_s) V"

* inject voltage
ac dec 40 10 1e10
let tv_r = -v(sum_r)/v(suma_r)
let tv_s = -v(sum_s)/v(suma_s)

* inject current
alter @vprobe_r[acmag] = 0
alter @vprobe_s[acmag] = 0
alter @iprobe_r[acmag] = 1
alter @iprobe_s[acmag] = 1
ac dec 40 10 1e10
let ti_r = -(1 + i(vprobe_r))/i(vprobe_r)
let ti_s = -(1 + i(vprobe_s))/i(vprobe_s)

* combine into the loop gain
let loop_r = (ac1.tv_r*ti_r - 1)/(ac1.tv_r + ti_r + 2)
let loop_s = (ac1.tv_s*ti_s - 1)/(ac1.tv_s + ti_s + 2)
let gain_r = db(loop_r)
let gain_s = db(loop_s)
let phase_r = 180/PI*cph(loop_r)
let phase_s = 180/PI*cph(loop_s)

* read the margins at the crossover
* The measures go to /dev/null so that only the two figures print as name = number.
meas ac fc_r when gain_r=0 fall=1 > /dev/null
meas ac fc_s when gain_s=0 fall=1 > /dev/null
meas ac pc_r find phase_r at=fc_r > /dev/null
meas ac pc_s find phase_s at=fc_s > /dev/null
let pm_r = 180 + pc_r
let pm_s = 180 + pc_s
if pm_r > 180
  let pm_r = pm_r - 360
end
if pm_s > 180
  let pm_s = pm_s - 360
end
echo "reset crossover: $&fc_r Hz"
echo "signal crossover: $&fc_s Hz"
echo "reset_deg = $&pm_r"
echo "signal_deg = $&pm_s"
.endc

.end
