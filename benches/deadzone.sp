BUGLE deadzone: span of x over which neither Traff follower conducts, about the comparator's balance
.param vdd=1.8
vsup vdd 0 {vdd}

* balance: the comparator alone with its loop closed and no input
xbalance vdd 0 sumb xb sumb cmpb comparator
cb cmpb 0 5f

* the same comparator with sum held at the balance voltage and the inverter's input swept
ehold sum 0 sumb 0 1
vin in 0 0
xcomparator vdd 0 sum x in cmp comparator
cc cmp 0 5f

.control
set num_threads=1
op
let vb = v(sumb)
let xb = v(xb)
echo "balance_v = $&vb"
echo "balance_x_v = $&xb"

* x crosses its whole range within a few tens of mV of the inverter's input
let start = vb - 0.06
let stop = vb + 0.06
dc vin $&start $&stop 20u

* follower current into sum: what the held source takes
let follower = abs(i(ehold))
let inside = follower lt 1n
let x_inside_low = v(x) * inside + 10 * (1 - inside)
let x_inside_high = v(x) * inside - 10 * (1 - inside)
let zone_low = vecmin(x_inside_low)
let zone_high = vecmax(x_inside_high)
let x_first = v(x)[0]
let x_last = v(x)[length(v(x)) - 1]
let in_zone = (xb ge zone_low) and (xb le zone_high)
echo "x_low_v = $&x_last"
echo "x_high_v = $&x_first"
echo "zone_low_v = $&zone_low"
echo "zone_high_v = $&zone_high"
if in_zone
  let dead_zone_mv = 1000 * (zone_high - zone_low)
  echo "dead_zone_mv = $&dead_zone_mv"
else
  echo "Error: the balance x of $&xb V lies outside the span where both followers carry under 1 nA"
end
.endc
.end
