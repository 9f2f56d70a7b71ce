save x
foreach stored 1 0
  alterparam stored=$stored
  alterparam flip=1
  reset
  option gmin=1e-12
  tran 10p 2m 0 1u
  echo case stored $stored flip 1 gmin 1e-12
  meas tran settled find v(x) at=10n
  let below = settled - 0.16
  let above = settled + 0.16
  meas tran drift_down when v(x)=$&below cross=1
  meas tran drift_up when v(x)=$&above cross=1
  destroy all
end
quit
