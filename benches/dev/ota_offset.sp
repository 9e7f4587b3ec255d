Amplifier offset, mismatch run

.lib benches/dev/ota_corners.sp tt_mismatch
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

* Both amplifiers in unity gain
xint vref outint outint vbp vbpc vdd 0 ota_int
xcds vref outcds outcds vbp vbpc vdd 0 ota_cds

.control
set num_threads=1
let runs = 100
let offint = vector(runs)
let offcds = vector(runs)
let k = 0
echo "sample offset_int_mv offset_cds_mv" > build/dev/amps/ota_offset.txt

* Redraw the mismatch with a fixed seed for each sample
repeat $&runs
  setseed $&k
  mc_source
  op
  let oint = 1000*(v(outint) - 0.5)
  let ocds = 1000*(v(outcds) - 0.5)
  let offint[k] = oint
  let offcds[k] = ocds
  echo "$&k $&oint $&ocds" >> build/dev/amps/ota_offset.txt
  let k = k + 1
end

* Report the spread
let mint = mean(offint)
let mcds = mean(offcds)
let sint = sqrt(mean((offint - mint)^2))
let scds = sqrt(mean((offcds - mcds)^2))
echo "offset_int_sigma_mv = $&sint"
echo "offset_cds_sigma_mv = $&scds"
echo "offset_int_mean_mv = $&mint"
echo "offset_cds_mean_mv = $&mcds"
.endc
.end
