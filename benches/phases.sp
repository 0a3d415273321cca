Phase generator: non-overlap, late-phase lag, comparator clock, selection

vdd vdd 0 {vdd}
vmeas vdd vdd_dut 0

* CLK, run, flip and d through 100 ohm with 1 ns edges; controls move 2 ns after the rising edge
vclock clock_src 0 pulse(0 {vdd} 99.5n 1n 1n 99n 200n)
rclock clock_src clk 100
vrun run_src 0 pwl(0 0 302n 0 303n {vdd} 2302n {vdd} 2303n 0)
rrun run_src run 100
vflip flip_src 0 pwl(0 0 902n 0 903n {vdd} 1702n {vdd} 1703n 0 1902n 0 1903n {vdd} 2302n {vdd} 2303n 0)
rflip flip_src flip 100
vd d_src 0 pwl(0 0 302n 0 303n {vdd} 502n {vdd} 503n 0 702n 0 703n {vdd} 1102n {vdd} 1103n 0 1502n 0 1503n {vdd} 1702n {vdd} 1703n 0 1902n 0 1903n {vdd} 2102n {vdd} 2103n 0)
rd d_src d 100

xdut clk run flip d p1 p2 p1d p1d_b sin sin_b sref sref_b dp dp_b dn dn_b cmp vdd_dut 0 phase_gen

* loads: 30 fF of switch gates (with dummies) and 10 fF of wire on every line
cp1 p1 0 40f
cp2 p2 0 40f
cp1d p1d 0 40f
cp1d_b p1d_b 0 40f
csin sin 0 40f
csin_b sin_b 0 40f
csref sref 0 40f
csref_b sref_b 0 40f
cdp dp 0 40f
cdp_b dp_b 0 40f
cdn dn 0 40f
cdn_b dn_b 0 40f
* comparator clock input and wire
ccmp cmp 0 15f

.control
set num_threads=1
* the RC delays and 20 ps skews need a tighter reltol than the default
option reltol=1e-4
save clk run flip d cmp p1 p2 p1d p1d_b sin sin_b sref sref_b dp dp_b dn dn_b vmeas#branch
tran 0.5n 2900n
meas tran vsup find v(clk) at=150n
let vh = vsup/2

compose flips values 0 0 0 1 1 1 1 0 1 1
compose ds values 1 0 1 1 0 0 1 0 1 0
let gap = 1
let lag_lo = 1
let lag_hi = 0
let cmp_after_p2 = 1
let window = 1
let reset_to_p1 = 1
let skew = 0
let swap_errors = 0
let d_errors = 0
let j = 0
while j < 10
  let t_r = 300.0n + j*200n
  let t_f = t_r + 100n
  let t_next = t_r + 200n
  let fk = flips[j]
  let dk = ds[j]

* falling CLK: p1 group opens, phase 2 group closes
  meas tran p1_off when v(p1)=$&vh fall=1 td=$&t_f
  meas tran p1d_off when v(p1d)=$&vh fall=1 td=$&t_f
  meas tran p2_on when v(p2)=$&vh rise=1 td=$&t_f
  if fk eq 0
    meas tran s1_off when v(sin)=$&vh fall=1 td=$&t_f
    meas tran s2_on when v(sref)=$&vh rise=1 td=$&t_f
  else
    meas tran s1_off when v(sref)=$&vh fall=1 td=$&t_f
    meas tran s2_on when v(sin)=$&vh rise=1 td=$&t_f
  end
  if dk eq 1
    meas tran dx_on when v(dp)=$&vh rise=1 td=$&t_f
  else
    meas tran dx_on when v(dn)=$&vh rise=1 td=$&t_f
  end
  let last1 = max(max(p1_off, p1d_off), s1_off)
  let first2 = min(min(p2_on, s2_on), dx_on)
  let gap = min(gap, first2 - last1)
  let lag_lo = min(lag_lo, min(p1d_off, s1_off) - p1_off)
  let lag_hi = max(lag_hi, max(p1d_off, s1_off) - p1_off)

* rising CLK: phase 2 group opens, phase 1 group and the comparator clock follow
  meas tran p2_off when v(p2)=$&vh fall=1 td=$&t_next
  meas tran p1_on when v(p1)=$&vh rise=1 td=$&t_next
  meas tran p1d_on when v(p1d)=$&vh rise=1 td=$&t_next
  meas tran cmp_on when v(cmp)=$&vh rise=1 td=$&t_next
  meas tran cmp_off when v(cmp)=$&vh fall=1 td=$&t_next
  if fk eq 0
    meas tran s2_off when v(sref)=$&vh fall=1 td=$&t_next
  else
    meas tran s2_off when v(sin)=$&vh fall=1 td=$&t_next
  end
  if dk eq 1
    meas tran dx_off when v(dp)=$&vh fall=1 td=$&t_next
  else
    meas tran dx_off when v(dn)=$&vh fall=1 td=$&t_next
  end
  let last2 = max(max(p2_off, s2_off), dx_off)
  let gap = min(gap, min(p1_on, p1d_on) - last2)
  let lag_lo = min(lag_lo, min(s2_off, dx_off) - p2_off)
  let lag_hi = max(lag_hi, max(s2_off, dx_off) - p2_off)
* the comparator decides between the release of Cint and the unity-gain feedback,
* and is reset as phase 1 starts
  let cmp_after_p2 = min(cmp_after_p2, cmp_on - p2_off)
  let window = min(window, min(p1_on, cmp_off) - cmp_on)
  let reset_to_p1 = min(reset_to_p1, p1_on - cmp_off)

* complements cross near the true line
  meas tran a when v(p1d)=$&vh fall=1 td=$&t_f
  meas tran b when v(p1d_b)=$&vh rise=1 td=$&t_f
  let skew = max(skew, abs(a - b))
  if dk eq 1
    meas tran a when v(dp)=$&vh rise=1 td=$&t_f
    meas tran b when v(dp_b)=$&vh fall=1 td=$&t_f
  else
    meas tran a when v(dn)=$&vh rise=1 td=$&t_f
    meas tran b when v(dn_b)=$&vh fall=1 td=$&t_f
  end
  let skew = max(skew, abs(a - b))
  meas tran a when v(sin)=$&vh cross=1 td=$&t_f
  meas tran b when v(sin_b)=$&vh cross=1 td=$&t_f
  let skew = max(skew, abs(a - b))
  meas tran a when v(sref)=$&vh cross=1 td=$&t_f
  meas tran b when v(sref_b)=$&vh cross=1 td=$&t_f
  let skew = max(skew, abs(a - b))

* levels in the middle of each phase
  let t_m1 = t_r + 60n
  let t_m2 = t_f + 60n
  meas tran sin1 find v(sin) at=$&t_m1
  meas tran sref1 find v(sref) at=$&t_m1
  meas tran sin2 find v(sin) at=$&t_m2
  meas tran sref2 find v(sref) at=$&t_m2
  meas tran sinb2 find v(sin_b) at=$&t_m2
  meas tran srefb2 find v(sref_b) at=$&t_m2
  meas tran dp2 find v(dp) at=$&t_m2
  meas tran dn2 find v(dn) at=$&t_m2
  meas tran dpb2 find v(dp_b) at=$&t_m2
  meas tran dnb2 find v(dn_b) at=$&t_m2
  if (sin1 gt vh) ne (fk eq 0)
    let swap_errors = swap_errors + 1
  end
  if (sref1 gt vh) ne (fk eq 1)
    let swap_errors = swap_errors + 1
  end
  if (sin2 gt vh) ne (fk eq 1)
    let swap_errors = swap_errors + 1
  end
  if (sref2 gt vh) ne (fk eq 0)
    let swap_errors = swap_errors + 1
  end
  if (sinb2 gt vh) eq (sin2 gt vh)
    let swap_errors = swap_errors + 1
  end
  if (srefb2 gt vh) eq (sref2 gt vh)
    let swap_errors = swap_errors + 1
  end
  if (dp2 gt vh) ne (dk eq 1)
    let d_errors = d_errors + 1
  end
  if (dn2 gt vh) ne (dk eq 0)
    let d_errors = d_errors + 1
  end
  if (dpb2 gt vh) eq (dp2 gt vh)
    let d_errors = d_errors + 1
  end
  if (dnb2 gt vh) eq (dn2 gt vh)
    let d_errors = d_errors + 1
  end
  let j = j + 1
end

* idle: before run rises and after it falls, no phase 2 line or comparator clock may move
* and phase 1 stays on; one comparator clock follows the last phase 2
let idle = 0
let t_a = 399n
let t_b = 2320n
meas tran hi_a max v(p2) from=1n to=$&t_a
let idle = max(idle, hi_a)
meas tran hi_b max v(p2) from=$&t_b to=2900n
let idle = max(idle, hi_b)
meas tran hi_a max v(dp) from=1n to=$&t_a
let idle = max(idle, hi_a)
meas tran hi_b max v(dp) from=$&t_b to=2900n
let idle = max(idle, hi_b)
meas tran hi_a max v(dn) from=1n to=$&t_a
let idle = max(idle, hi_a)
meas tran hi_b max v(dn) from=$&t_b to=2900n
let idle = max(idle, hi_b)
meas tran hi_a max v(sref) from=1n to=$&t_a
let idle = max(idle, hi_a)
meas tran hi_b max v(sref) from=$&t_b to=2900n
let idle = max(idle, hi_b)
meas tran hi_a max v(cmp) from=1n to=$&t_a
let idle = max(idle, hi_a)
meas tran hi_b max v(cmp) from=$&t_b to=2900n
let idle = max(idle, hi_b)
meas tran residue_clock max v(cmp) from=2300n to=$&t_b
let residue_clock_missing = residue_clock lt vh
meas tran lo_a min v(p1) from=1n to=$&t_a
let idle = max(idle, vsup - lo_a)
meas tran lo_b min v(p1) from=$&t_b to=2900n
let idle = max(idle, vsup - lo_b)
meas tran lo_a min v(p1d) from=1n to=$&t_a
let idle = max(idle, vsup - lo_a)
meas tran lo_b min v(p1d) from=$&t_b to=2900n
let idle = max(idle, vsup - lo_b)
meas tran lo_a min v(sin) from=1n to=$&t_a
let idle = max(idle, vsup - lo_a)
meas tran lo_b min v(sin) from=$&t_b to=2900n
let idle = max(idle, vsup - lo_b)

meas tran iavg avg vmeas#branch from=300n to=2300n
let nonoverlap_ns = gap*1e9
let lag_min_ns = lag_lo*1e9
let lag_max_ns = lag_hi*1e9
let cmp_after_p2_ns = cmp_after_p2*1e9
let decision_window_ns = window*1e9
let cmp_reset_to_p1_ns = reset_to_p1*1e9
let skew_ps = skew*1e12
let idle_glitch_mv = idle*1e3
let supply_ua = iavg*1e6
let power_uw = iavg*vsup*1e6
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "lag_min_ns = $&lag_min_ns"
echo "lag_max_ns = $&lag_max_ns"
echo "cmp_after_p2_ns = $&cmp_after_p2_ns"
echo "decision_window_ns = $&decision_window_ns"
echo "cmp_reset_to_p1_ns = $&cmp_reset_to_p1_ns"
echo "residue_clock_missing = $&residue_clock_missing"
echo "skew_ps = $&skew_ps"
echo "swap_errors = $&swap_errors"
echo "d_errors = $&d_errors"
echo "idle_glitch_mv = $&idle_glitch_mv"
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"
.endc
.end
