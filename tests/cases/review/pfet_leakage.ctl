foreach gmin 1e-12 1e-15
  option gmin=$gmin
  op
  echo leakage gmin $gmin hvt $&i(vhvt) standard $&i(vsvt)
  print @m.xhvt.msky130_fd_pr__pfet_01v8_hvt[id] @m.xhvt.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xhvt.msky130_fd_pr__pfet_01v8_hvt[igidl]
  print @m.xsvt.msky130_fd_pr__pfet_01v8[id] @m.xsvt.msky130_fd_pr__pfet_01v8[ibd] @m.xsvt.msky130_fd_pr__pfet_01v8[igidl]
  destroy all
end
quit
