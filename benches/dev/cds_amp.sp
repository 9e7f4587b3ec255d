Double-sampling amplifier current, gain and noise

.lib benches/dev/ota_corners.sp tt
.param vdd=1.8
.temp 27

.include cells/bias.spice
.include cells/ota_cds.spice

* Supply and bench bias
vdd vdd 0 {vdd}
vref vref 0 0.5
ibias vdd ibias 5u
rbias vdd ibias 10meg
xbias ibias vbn vbnc vbp vbpc vdd 0 bias

* Unity-gain follower on its own supply for its current
vin vin 0 dc 0.5 ac 1
vdda vdd vddamp 0
xfol vin fol fol vbp vbpc vddamp 0 ota_cds
cfol fol 0 4p

* Open loop, differential input swept about VREF
vdiff inp vref 0
xopen inp vref open vbp vbpc vdd 0 ota_cds
copen open 0 4p

.control
set num_threads=1
op
let iamp = i(vdda)*1e6
echo "current_ua = $&iamp"

* Small-signal figures of the main devices
foreach d xm2 xm9 xm11 xm13
  let gm = @m.xfol.{$d}.msky130_fd_pr__pfet_01v8[gm]*1e6
  let id = abs(@m.xfol.{$d}.msky130_fd_pr__pfet_01v8[id])*1e6
  let cgg = @m.xfol.{$d}.msky130_fd_pr__pfet_01v8[cgg]*1e15
  echo "{$d}_gm_us = $&gm"
  echo "{$d}_id_ua = $&id"
  echo "{$d}_cgg_ff = $&cgg"
end
foreach d xm5 xm7 xm12
  let gm = @m.xfol.{$d}.msky130_fd_pr__nfet_01v8[gm]*1e6
  let id = @m.xfol.{$d}.msky130_fd_pr__nfet_01v8[id]*1e6
  let cgg = @m.xfol.{$d}.msky130_fd_pr__nfet_01v8[cgg]*1e15
  echo "{$d}_gm_us = $&gm"
  echo "{$d}_id_ua = $&id"
  echo "{$d}_cgg_ff = $&cgg"
end

* Saturation margin of the tail and the sinks
let tail_margin = abs(@m.xfol.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfol.xm3.msky130_fd_pr__pfet_01v8[vdsat])
let sink_margin = @m.xfol.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xfol.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let pair_vsg = abs(@m.xfol.xm2.msky130_fd_pr__pfet_01v8[vgs])
echo "tail_margin_v = $&tail_margin"
echo "sink_margin_v = $&sink_margin"
echo "pair_vsg_v = $&pair_vsg"

* Gain at the ends and the middle of the output range
dc vdiff -2m 2m 2u
let gain = deriv(v(open))
let top = v(vdd)[0] - 0.25
meas dc glo find gain when v(open)=0.35
meas dc ghi find gain when v(open)=top
meas dc gmid find gain when v(open)=0.8
let lo_db = db(glo)
let hi_db = db(ghi)
let mid_db = db(gmid)
echo "gain_0v35_db = $&lo_db"
echo "gain_top_db = $&hi_db"
echo "gain_0v8_db = $&mid_db"

* Input-referred noise at 10 kHz and 1 MHz
noise v(fol) vin dec 10 1k 100meg
setplot previous
let nin = inoise_spectrum*1e9
let n10k = nin[10]
let n1m = nin[30]
let f1m = frequency[30]
echo "noise_frequency = $&f1m"
echo "noise_10k_nv = $&n10k"
echo "noise_1m_nv = $&n1m"
.endc
.end
