Double-sampling amplifier offset, mismatch run

.lib benches/dev/ota_corners.sp tt_mismatch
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

* Unity-gain follower
xfol vref fol fol vbp vbpc vdd 0 ota_cds

.control
set num_threads=1
let runs = 100
let offset = vector(runs)
let k = 0

* Redraw the mismatch with a fixed seed for each sample
repeat $&runs
  setseed $&k
  mc_source
  op
  let offset[k] = 1000*(v(fol) - 0.5)
  let k = k + 1
end

* Report the spread
let centre = mean(offset)
let sigma = sqrt(mean((offset - centre)^2))
echo "offset_mean_mv = $&centre"
echo "offset_sigma_mv = $&sigma"
.endc
.end
