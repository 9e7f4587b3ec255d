* Mazer-Lux front end

.subckt mazer_lux in vref out ibias trim5 trim4 trim3 trim2 trim1 trim0 int_in int_park int_rst int_fb int_gnd
+ int_ped cds_az cds_trk cds_clamp cds_shg cds_shr vdd vss

* bias
Xbias ibias vbn vbnc vbp vbpc vdd vss bias

* integrator, summing node joined to the amplifier input
Xint in vref out_int sum sum trim5 trim4 trim3 trim2 trim1 trim0 int_in int_park int_rst int_fb int_gnd int_ped
+ vbp vbpc vdd vss integrator

* double sampling, summing node joined to the amplifier input
Xcds out_int vref out s s cds_az cds_trk cds_clamp cds_shg cds_shr vbp vbpc vdd vss cds

* wiring estimates
Cwire_out_int out_int vss 30f  $ about 300 um across to the double-sampling stage
Cwire_sum sum vss 10f  $ short, kept beside the amplifier input
Cwire_s s vss 10f  $ short, kept beside the amplifier input
Cwire_vref vref vss 30f  $ pin to the drawn integrator and across to the double-sampling stage

.ends mazer_lux
