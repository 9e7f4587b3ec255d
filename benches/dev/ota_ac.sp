Amplifier loop gain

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
xb5 b5n b5nc b5p b5pc vdd benchbias
xb6 b6n b6nc b6p b6pc vdd benchbias

* Each loop is broken at the inverting input by a probe source (return side to amplifier side)
* and a current injector, for the double-injection loop gain. 300 ohm stands for a closed switch.

* ota_int in reset: unity gain through the switch, Cf to ground, Cs to the CDS virtual ground
xia vref ia_in ia_out b1p b1pc vdd 0 ota_int
cia1 ia_out 0 1.28p
cia2 ia_out vref 2p
cia3 ia_out 0 0.3p  $ wiring estimate
ria ia_out ia_sum 300
cia4 ia_sum 0 0.33p  $ Cj and wiring estimate
via ia_sum ia_in 0 ac 0
iia 0 ia_in 0 ac 0

* ota_int integrating, Cf at code 63 against 2.23 pF of photodiode and Cj
xib vref ib_in ib_out b2p b2pc vdd 0 ota_int
cib1 ib_out ib_sum 1.28p
rib1 ib_out ib_sum 1g
cib2 ib_sum 0 2.23p
cib3 ib_out vref 2p
cib4 ib_out 0 0.3p  $ wiring estimate
vib ib_sum ib_in 0 ac 0
iib 0 ib_in 0 ac 0

* ota_int integrating, Cf at code 0
xic vref ic_in ic_out b3p b3pc vdd 0 ota_int
cic1 ic_out ic_sum 0.7p
ric1 ic_out ic_sum 1g
cic2 ic_sum 0 2.23p
cic3 ic_out vref 2p
cic4 ic_out 0 0.3p  $ wiring estimate
vic ic_sum ic_in 0 ac 0
iic 0 ic_in 0 ac 0

* ota_cds in auto-zero: unity gain through the switch, Cs and Cd on S
xca vref ca_in ca_out b4p b4pc vdd 0 ota_cds
cca1 ca_out 0 2p
rca ca_out ca_sum 300
cca2 ca_sum vref 2.4p
cca3 ca_sum 0 0.1p  $ wiring estimate
vca ca_sum ca_in 0 ac 0
ica 0 ca_in 0 ac 0

* ota_cds tracking: Cfb from OUT to S, Cs to the integrator output, Cd to VREF
xcb vref cb_in cb_out b5p b5pc vdd 0 ota_cds
ccb1 cb_out 0 2p
ccb2 cb_out cb_sum 2p
rcb cb_out cb_sum 1g
ccb3 cb_sum vref 2.4p
ccb4 cb_sum 0 0.1p  $ wiring estimate
vcb cb_sum cb_in 0 ac 0
icb 0 cb_in 0 ac 0

* ota_cds holding: Cs off S
xcc vref cc_in cc_out b6p b6pc vdd 0 ota_cds
ccc1 cc_out 0 2p
ccc2 cc_out cc_sum 2p
rcc cc_out cc_sum 1g
ccc3 cc_sum vref 0.4p
ccc4 cc_sum 0 0.1p  $ wiring estimate
vcc cc_sum cc_in 0 ac 0
icc 0 cc_in 0 ac 0

.control
set num_threads=1
op
print v(ia_out) v(ib_out) v(ca_out) v(cb_out)

* Inject voltage, then current, at every probe
foreach p via vib vic vca vcb vcc
  alter $p acmag = 1
end
ac dec 40 1k 2g
foreach p via vib vic vca vcb vcc
  alter $p acmag = 0
end
foreach p iia iib iic ica icb icc
  alter $p acmag = 1
end
ac dec 40 1k 2g

* Combine the two runs for each loop
echo "loop dc_gain_db ugf_mhz pm_deg" > build/dev/amps/ota_ac.txt
foreach l ia ib ic ca cb cc
  let tv = -ac1.v({$l}_sum)/ac1.v({$l}_in)
  let iy = -ac2.i(v{$l})
  let ix = 1 + ac2.i(v{$l})
  let ti = iy/ix
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180*cph(t)/pi
  meas ac ugf when tdb=0 fall=1
  meas ac ph find tph at=ugf
  let pm = 180 + ph
  let dc = tdb[0]
  echo "$l $&dc $&ugf $&pm"
  echo "$l $&dc $&ugf $&pm" >> build/dev/amps/ota_ac.txt
end
.endc
.end
