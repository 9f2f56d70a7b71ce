alter vfin 0
alter vfx acmag=1
foreach vx -0.108 0 0.052
  alter vfx dc=$vx
  ac lin 1 1e6 1e6
  let capacitance = -imag(i(vfx)) / (2 * pi * 1e6)
  echo capacitance x $vx $&capacitance
  destroy all
end

* parts at 0 V: drain junctions, gate overlaps, intrinsic drain terms
alter vfx dc=0
op
print @m.xfnc.msky130_fd_pr__nfet_01v8[capbd] @m.xfpc.msky130_fd_pr__pfet_01v8_hvt[capbd]
print @m.xfnc.msky130_fd_pr__nfet_01v8[cgdo] @m.xfpc.msky130_fd_pr__pfet_01v8_hvt[cgdo]
print @m.xfnc.msky130_fd_pr__nfet_01v8[cdd] @m.xfpc.msky130_fd_pr__pfet_01v8_hvt[cdd]
quit
