Amplifier input-referred noise

.lib benches/dev/ota_corners.sp tt
.param vdd=1.8
.temp 27

.include cells/bias.spice
.include cells/ota_int.spice
.include cells/ota_cds.spice

* Supply and one bias cell for each amplifier
vdd vdd 0 {vdd}
.subckt benchbias vbn vbnc vbp vbpc vdd
ibias vdd ibias 5u
rbias vdd ibias 10meg
xbias ibias vbn vbnc vbp vbpc vdd 0 bias
.ends benchbias
xb1 b1n b1nc b1p b1pc vdd benchbias
xb2 b2n b2nc b2p b2pc vdd benchbias

* Unity-gain followers driven from a quiet source, read at grid points 10 kHz and 1 MHz
vin in 0 dc 0.5 ac 1
xint in outint outint b1p b1pc vdd 0 ota_int
cint outint 0 3.6p
xcds in outcds outcds b2n b2nc b2p b2pc vdd 0 ota_cds
ccds outcds 0 4p

.control
set num_threads=1
echo "amp in_10k_nv in_1m_nv" > build/dev/amps/ota_noise.txt
foreach o outint outcds
  noise v($o) vin dec 10 1k 100meg
  setplot previous
  let nin = inoise_spectrum*1e9
  let f = frequency
  let n10k = nin[10]
  let n1m = nin[30]
  let f10k = f[10]
  let f1m = f[30]
  echo "frequencies $&f10k $&f1m"
  echo "$o $&n10k $&n1m"
  echo "$o $&n10k $&n1m" >> build/dev/amps/ota_noise.txt
end
.endc
.end
