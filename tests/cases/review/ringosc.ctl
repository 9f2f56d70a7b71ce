save out i(vpwr)
tran 1p 80n 0 5p
let half = @vpwr[dc] / 2
meas tran first when v(out)=$&half rise=6
meas tran last when v(out)=$&half rise=16
meas tran charge integ i(vpwr) from=$&first to=$&last
let period = (last - first) / 10
let frequency = 1 / period
let energy = -charge * @vpwr[dc] / 10
echo ring frequency $&frequency energy $&energy
quit
