Amplifier operating points

.lib benches/dev/ota_corners.sp tt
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

* Both amplifiers in unity gain, on separate supplies for their currents
vddi vdd vddint 0
vddc vdd vddcds 0
xint vref outint outint vbp vbpc vddint 0 ota_int
xcds vref outcds outcds vbp vbpc vddcds 0 ota_cds

.control
set num_threads=1
op
let iint = i(vddi)*1e6
let icds = i(vddc)*1e6
let itot = -i(vdd)*1e6
let ibia = itot - iint - icds
echo "current_int_ua = $&iint"
echo "current_cds_ua = $&icds"
echo "current_bias_ua = $&ibia"
print v(vbn) v(vbnc) v(vbp) v(vbpc) v(ibias)
print v(xint.tail) v(xint.fold1) v(xint.mirror) v(xint.first) v(xint.top1)
print v(xcds.tail) v(xcds.fold1) v(xcds.mirror) v(xcds.first) v(xcds.top1)

* Saturation margin |VDS| - |VDSAT| of every device, and each pair's VSG
echo "device vds vdsat margin id_ua" > build/dev/amps/ota_op.txt
foreach a xint xcds
  foreach d xm4 xm5 xm6 xm7 xm12
    let vds = @m.{$a}.{$d}.msky130_fd_pr__nfet_01v8[vds]
    let vdsat = @m.{$a}.{$d}.msky130_fd_pr__nfet_01v8[vdsat]
    let id = @m.{$a}.{$d}.msky130_fd_pr__nfet_01v8[id]*1e6
    let margin = vds - vdsat
    echo "{$a}.{$d} $&vds $&vdsat $&margin $&id" >> build/dev/amps/ota_op.txt
  end
  foreach d xm1 xm2 xm3 xm8 xm9 xm10 xm11 xm13
    let vds = abs(@m.{$a}.{$d}.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.{$a}.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
    let id = abs(@m.{$a}.{$d}.msky130_fd_pr__pfet_01v8[id])*1e6
    let margin = vds - vdsat
    echo "{$a}.{$d} $&vds $&vdsat $&margin $&id" >> build/dev/amps/ota_op.txt
  end
  let vsg = abs(@m.{$a}.xm2.msky130_fd_pr__pfet_01v8[vgs])
  echo "pair_vsg_$a = $&vsg"
end
foreach d xm1 xm2 xm3
  let vds = @m.xbias.{$d}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xbias.{$d}.msky130_fd_pr__nfet_01v8[vdsat]
  let id = @m.xbias.{$d}.msky130_fd_pr__nfet_01v8[id]*1e6
  let margin = vds - vdsat
  echo "xbias.{$d} $&vds $&vdsat $&margin $&id" >> build/dev/amps/ota_op.txt
end
foreach d xm4 xm5
  let vds = abs(@m.xbias.{$d}.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xbias.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
  let id = abs(@m.xbias.{$d}.msky130_fd_pr__pfet_01v8[id])*1e6
  let margin = vds - vdsat
  echo "xbias.{$d} $&vds $&vdsat $&margin $&id" >> build/dev/amps/ota_op.txt
end
.endc
.end
