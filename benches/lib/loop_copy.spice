* One copy of the circuit for the loop-gain benches

* The bias, the integrator at code 63 and the double-sampling stage, fed by the bench sources
* through the architecture's impedances and loaded as in the macro. The switch levels are pins,
* so that each copy holds one phase's state. The deck breaks the loop between sum and suma, or
* between s and sa, and adds any bench DC path the state needs. ipd is the photocurrent.
.subckt loop_copy vdd vref_src vpd out_int out sum suma s sa
+ int_in int_park int_rst int_fb int_gnd int_ped cds_az cds_trk cds_clamp cds_shg cds_shr high
+ ipd=0
Ibias vdd ibias 5u
Ribias vdd ibias 10meg
Xbias ibias vbn vbnc vbp vbpc vdd 0 bias
Rref vref_src vref 100
Ipd vpd in {ipd}
Cpd vpd in 2p
Rpd vpd in 1g
Xint in vref out_int sum suma high high high high high high int_in int_park int_rst int_fb int_gnd int_ped
+ vbp vbpc vdd 0 integrator
Xcds out_int vref out s sa cds_az cds_trk cds_clamp cds_shg cds_shr vbp vbpc vdd 0 cds
Cload out 0 2p
Cwire_out_int out_int 0 30f
Cwire_sum sum 0 10f
Cwire_s s 0 10f
Cwire_vref vref 0 30f
.ends loop_copy
