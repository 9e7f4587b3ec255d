* Amplifier operating points and saturation margins

.include cells/bias.spice
.include cells/ota_int.spice
.include cells/ota_cds.spice

* supplies and bench bias
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 100
Iibias vdd ibias 5u
Ribias vdd ibias 10meg
Xbias ibias vbn vbnc vbp vbpc vdd 0 bias

* both amplifiers in unity gain at VREF, as in reset and auto-zero
Vint vdd vdd_int 0
Vcds vdd vdd_cds 0
Xint vref out_int out_int vbp vbpc vdd_int 0 ota_int
Xcds vref out_cds out_cds vbp vbpc vdd_cds 0 ota_cds
Cint out_int 0 3p
Ccds out_cds 0 4p

.control
set num_threads=1
op

* print |VDS| - VDSAT of every device, in mV
foreach dev xm4 xm5 xm6 xm7 xm12 xm15 xm16
  let margin = 1000*(@m.xint.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xint.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "margin_xint_{$dev}_mv = $&margin"
end
foreach dev xm1 xm2 xm3 xm8 xm9 xm10 xm11 xm13 xm14
  let margin = 1000*(abs(@m.xint.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xint.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "margin_xint_{$dev}_mv = $&margin"
end
foreach dev xm6 xm7 xm12 xm16
  let margin = 1000*(@m.xcds.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xcds.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "margin_xcds_{$dev}_mv = $&margin"
end
foreach dev xm1 xm2 xm3 xm8 xm9 xm10 xm11 xm13 xm14
  let margin = 1000*(abs(@m.xcds.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcds.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "margin_xcds_{$dev}_mv = $&margin"
end
foreach dev xm1 xm2 xm3
  let margin = 1000*(@m.xbias.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "margin_xbias_{$dev}_mv = $&margin"
end
foreach dev xm4 xm5
  let margin = 1000*(abs(@m.xbias.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "margin_xbias_{$dev}_mv = $&margin"
end

* print each folding sink's current over its tail's
let sink_int = @m.xint.xm4.msky130_fd_pr__nfet_01v8[id]/abs(@m.xint.xm3.msky130_fd_pr__pfet_01v8[id])
* ota_cds's sinks are resistors, so their current is the fold voltage over the body and head
let sink_cds = (v(xcds.fold1)/(@r.xcds.xr1a.rbody[r] + @r.xcds.xr1a.rhead[r]))/abs(@m.xcds.xm3.msky130_fd_pr__pfet_01v8[id])
let fold_cds_mv = 1000*v(xcds.fold1)
echo "fold_cds_mv = $&fold_cds_mv"
echo "sink_ratio_int = $&sink_int"
echo "sink_ratio_cds = $&sink_cds"

* print the lowest fold voltages at which each sink still carries its tail current
* A resistor sink's current falls in proportion to its fold voltage. A transistor sink keeps
* its current until its drain falls by its margin, where it reaches triode.
let fold_cds_tail_mv = fold_cds_mv/sink_cds
let fold_int_mv = 1000*v(xint.fold1)
let fold_int_edge_mv = fold_int_mv - 1000*(@m.xint.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xint.xm4.msky130_fd_pr__nfet_01v8[vdsat])
echo "fold_cds_tail_mv = $&fold_cds_tail_mv"
echo "fold_int_mv = $&fold_int_mv"
echo "fold_int_edge_mv = $&fold_int_edge_mv"
.endc
.end
