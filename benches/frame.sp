* Mazer-Lux frame bench

.param code=32
.include cells/mazer_lux.spice
.include benches/lib/harness.spice
.include benches/lib/sequencer_cosim.spice

* Each window's photocurrent is set at cycle 10 of its frame, after the previous hold and
* before int_in closes. Frames: reset, 0, 500 nA and 1 uA, then 2, 5 and 10 uA of overload
* and 1 uA to show recovery.
.param tset={tcycle8 + 2*tclk}
.param tframe={32*tclk}
.param tedge=10n
Ipd vpd in pwl(0 0
+ {tset + 2*tframe} 0 {tset + 2*tframe + tedge} 500n
+ {tset + 3*tframe} 500n {tset + 3*tframe + tedge} 1u
+ {tset + 4*tframe} 1u {tset + 4*tframe + tedge} 2u
+ {tset + 5*tframe} 2u {tset + 5*tframe + tedge} 5u
+ {tset + 6*tframe} 5u {tset + 6*tframe + tedge} 10u
+ {tset + 7*tframe} 10u {tset + 7*tframe + tedge} 1u)
.csparam tstop={tcycle8 + (8*32 + 1)*tclk}

* The drawn integrator is flat, so its amplifier's nodes carry Magic's names (xamp_fold1)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(clk) v(xdut.out_int) v(vref) v(in)
+ v(xdut.xint.xamp_fold1) v(xdut.xint.xamp_fold2) v(xdut.xcds.xamp.fold1) v(xdut.xcds.xamp.fold2)
tran 0.2n $&tstop 0 0.5n
wrdata frame.txt v(out) v(valid) v(clk) v(xdut.out_int) v(vref) v(in)
+ v(xdut.xint.xamp_fold1) v(xdut.xint.xamp_fold2) v(xdut.xcds.xamp.fold1) v(xdut.xcds.xamp.fold2)
.endc
.end
