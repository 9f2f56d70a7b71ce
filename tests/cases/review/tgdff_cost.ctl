foreach limit 1p 5p 20p
  repeat 5
    reset
    save clk q1
    tran 1p 4n 0 $limit
    echo step limit $limit
    meas tran clk_to_q trig v(clk) val=0.9 rise=2 targ v(q1) val=0.9 rise=1
    rusage trantime tranpoints
    destroy all
  end
end
quit
