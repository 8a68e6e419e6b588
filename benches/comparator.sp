comparator decisions at half an lsb around the trip point

vvdd vdd 0 {vdd}
vslp slp 0 0
xdut vdd 0 repc iref slp crst cmp lna_comparator

* reference from a source on vdd
iref vdd iref 50u

* crst as the logic drives it, high for the first 50 ns of each period
vcrst crstsrc 0 pulse({vdd} 0 50n 0.5n 0.5n 49.5n 100n)
rcrst crstsrc crst 2k
ccrst crst 0 5f

* replica cascode, 20 units on 0.88 vdd
vcas vcas 0 {0.88*vdd}
xq1 repc vcas e 0 npn13G2 Nx=1
xq2 repc vcas e 0 npn13G2 Nx=1
xq3 repc vcas e 0 npn13G2 Nx=1
xq4 repc vcas e 0 npn13G2 Nx=1
xq5 repc vcas e 0 npn13G2 Nx=1
xq6 repc vcas e 0 npn13G2 Nx=1
xq7 repc vcas e 0 npn13G2 Nx=1
xq8 repc vcas e 0 npn13G2 Nx=1
xq9 repc vcas e 0 npn13G2 Nx=1
xq10 repc vcas e 0 npn13G2 Nx=1
xq11 repc vcas e 0 npn13G2 Nx=1
xq12 repc vcas e 0 npn13G2 Nx=1
xq13 repc vcas e 0 npn13G2 Nx=1
xq14 repc vcas e 0 npn13G2 Nx=1
xq15 repc vcas e 0 npn13G2 Nx=1
xq16 repc vcas e 0 npn13G2 Nx=1
xq17 repc vcas e 0 npn13G2 Nx=1
xq18 repc vcas e 0 npn13G2 Nx=1
xq19 repc vcas e 0 npn13G2 Nx=1
xq20 repc vcas e 0 npn13G2 Nx=1
xwe e 0 cparasitic c=50f

* replica current, stepped at each period start (3.3333 mA nominal, half lsb 0.65 %, the least of any corner)
.param inom=3.3333m h=0.0065
.param ilow={0.8*inom} ihigh={1.2*inom} iup={(1+h)*inom} idown={(1-h)*inom}
irep e 0 pwl(0 {ilow} 100n {ilow} 102n {idown} 200n {idown} 202n {iup} 300n {iup} 302n {iup}
+ 400n {iup} 402n {idown} 500n {idown} 502n {idown} 600n {idown} 602n {ihigh} 700n {ihigh} 702n {idown}
+ 800n {idown} 802n {ilow} 900n {ilow} 902n {iup} 1000n {iup})

.control
tran 0.05n 1000n
let th = mean(v(vdd)) / 2
let high = v(cmp) gt th
compose expect values 0 0 1 1 0 0 1 0 0 1
let wrong_total = 0
let resolve_worst = 0

* periods: 1 below after 20 % low, 2 above after low, 3 above after high, 4 below after high,
* 5 below after low, 7 below after 20 % high, 9 above after 20 % low
foreach k 1 2 3 4 5 7 9
  let release = $k * 100n + 50n
  let sample = $k * 100n + 95n
  let window = (time ge release) and (time le sample)
  let miss = high ne expect[$k]
  let late = vecmax(time * miss * window)
  let resolve = (late gt release) * abs(late - release) * 1e9
  let near = (time ge sample - 0.5n) and (time le sample)
  let wrong = vecmax(miss * near)
  echo "wrong_p$k = $&wrong"
  echo "resolve_ns_p$k = $&resolve"
  let wrong_total = wrong_total + wrong
  let resolve_worst = max(resolve_worst, resolve)
end
echo "wrong_decisions = $&wrong_total"
echo "resolve_ns = $&resolve_worst"
.endc
.end
