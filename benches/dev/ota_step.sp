Amplifier large-step settling in unity gain

.lib benches/dev/ota_corners.sp tt
.param vdd=1.8
.temp 27

.include cells/bias.spice
.include cells/ota_int.spice
.include cells/ota_cds.spice

* Supply, reference and one bias cell for each amplifier
vdd vdd 0 {vdd}
vref vrefsrc 0 0.5
rref vrefsrc vref 100
.subckt benchbias vbn vbnc vbp vbpc vdd
ibias vdd ibias 5u
rbias vdd ibias 10meg
xbias ibias vbn vbnc vbp vbpc vdd 0 bias
.ends benchbias
xb1 b1n b1nc b1p b1pc vdd benchbias
xb2 b2n b2nc b2p b2pc vdd benchbias
xb3 b3n b3nc b3p b3pc vdd benchbias
xb4 b4n b4nc b4p b4pc vdd benchbias

* A source in series with the feedback path holds the output off VREF, then steps to zero
* at 100 ns, so the inverting input jumps by the full step as it does when the reset switch closes.

* ota_int reset loop, output from 1.4 V down to VREF
xid vref id_in id_out b1p b1pc vdd 0 ota_int
cid1 id_out 0 1.28p
cid2 id_out vref 2p
cid3 id_out 0 0.3p  $ wiring estimate
vid id_out id_x pwl(0 0.9 100n 0.9 101n 0)
rid id_x id_in 300
cid4 id_in 0 0.33p  $ Cj and wiring estimate

* ota_int reset loop, output from 0.2 V up to VREF
xiu vref iu_in iu_out b2p b2pc vdd 0 ota_int
ciu1 iu_out 0 1.28p
ciu2 iu_out vref 2p
ciu3 iu_out 0 0.3p  $ wiring estimate
viu iu_out iu_x pwl(0 -0.3 100n -0.3 101n 0)
riu iu_x iu_in 300
ciu4 iu_in 0 0.33p  $ Cj and wiring estimate

* ota_cds auto-zero loop, output from 1.4 V down to VREF
xcd vref cd_in cd_out b3p b3pc vdd 0 ota_cds
ccd1 cd_out 0 2p
vcd cd_out cd_x pwl(0 0.9 100n 0.9 101n 0)
rcd cd_x cd_in 300
ccd2 cd_in vref 2.4p
ccd3 cd_in 0 0.1p  $ wiring estimate

* ota_cds auto-zero loop, output from 0.4 V up to VREF
xcu vref cu_in cu_out b4p b4pc vdd 0 ota_cds
ccu1 cu_out 0 2p
vcu cu_out cu_x pwl(0 -0.1 100n -0.1 101n 0)
rcu cu_x cu_in 300
ccu2 cu_in vref 2.4p
ccu3 cu_in 0 0.1p  $ wiring estimate

.control
set num_threads=1
save id_out iu_out cd_out cu_out
tran 0.05n 600n

* Settling time to 1 mV and 0.1 mV of the final value, counted from the step
echo "case t_1mv_ns t_100uv_ns final_v" > build/dev/amps/ota_step.txt
foreach c id iu cd cu
  meas tran fin avg v({$c}_out) from=560n to=600n
  let err = abs(v({$c}_out) - fin)
  meas tran t1 when err=1m cross=last
  meas tran t2 when err=100u cross=last
  let s1 = (t1 - 101n)*1e9
  let s2 = (t2 - 101n)*1e9
  echo "$c $&s1 $&s2 $&fin"
  echo "$c $&s1 $&s2 $&fin" >> build/dev/amps/ota_step.txt
end
wrdata build/dev/amps/ota_step.wave v(id_out) v(iu_out) v(cd_out) v(cu_out)
.endc
.end
