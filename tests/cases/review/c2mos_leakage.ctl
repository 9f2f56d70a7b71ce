foreach din 0 1.6
  foreach vx 1.6 0
    alter vfin $din
    alter vfx $vx
    op
    echo leakage din $din x $vx
    print i(vfx) v(fn) v(fp)
    print @m.xfnc.msky130_fd_pr__nfet_01v8[id] @m.xfnc.msky130_fd_pr__nfet_01v8[ibd]
    print @m.xfpc.msky130_fd_pr__pfet_01v8_hvt[id] @m.xfpc.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xfpc.msky130_fd_pr__pfet_01v8_hvt[igidl]
    destroy all
  end
end
quit
