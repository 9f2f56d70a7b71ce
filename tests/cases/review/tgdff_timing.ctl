save clk q
let vdd = @vpwr[dc]
let half = vdd / 2
let window = 1e-9

foreach level 0 1
  alterparam level = $level
  alterparam arrive = 2.2n
  alterparam leave = 10n
  reset
  tran 1p 4.6n 0 5p
  let swing = vdd * (0.1 + 0.8 * $level)
  meas tran clk_to_q trig v(clk) val=$&half td=2.5n rise=1 targ v(q) val=$&half td=2.5n cross=1
  meas tran clk_to_90 trig v(clk) val=$&half td=2.5n rise=1 targ v(q) val=$&swing td=2.5n cross=1
  echo reference level $level vdd $&vdd clk_to_q $&clk_to_q clk_to_90 $&clk_to_90
  set reference = $&clk_to_90
  setplot const
  destroy all
  let push = 3e-9 + 1.1 * $reference
  let late = 3e-9 + window

  * kind 0 sweeps the D edge before CLK (setup), kind 1 the edge after it (hold)
  foreach kind 0 1
    let count = 0
    while count le 70
      if $kind eq 0
        let offset = 250 - 5 * count
        let arrive = 3e-9 - offset * 1e-12
        let leave = 10e-9
      else
        let offset = 200 - 5 * count
        let arrive = 2.2e-9
        let leave = 3e-9 + offset * 1e-12
      end
      alterparam arrive = $&arrive
      alterparam leave = $&leave
      reset
      tran 1p 4.6n 0 5p
      meas tran q_push find v(q) at=$&push
      meas tran q_window find v(q) at=$&late
      meas tran q_end find v(q) at=4.5e-9
      echo point kind $kind level $level offset $&offset q_push $&q_push q_window $&q_window q_end $&q_end
      setplot const
      let count = count + 1
      destroy all
    end
  end
end
quit
