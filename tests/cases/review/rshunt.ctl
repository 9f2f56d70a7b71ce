* the characteriser takes leakage at this gmin
option gmin=1e-15

* no shunt first, because option rshunt=0 does not take a shunt out again
foreach shunt 0 1e18 1e15
  if $shunt gt 0
    option rshunt=$shunt
  end
  op
  let power = -@vpwr[dc] * i(vpwr)
  echo shunt $shunt a $&v(a) y $&v(y) power $&power
  destroy all
end
quit
