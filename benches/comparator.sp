StrongARM comparator: decision delay, small overdrives, kickback, offset
.param vcm=0.6

vdd vdd 0 {vdd}
vmeas vdd vdd_dut 0

* clock through a kit buffer
vclock clock_src 0 pulse(0 {vdd} 99.5n 1n 1n 99n 200n)
rclock clock_src clock_in 100
xbuf clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* VCM through 100 ohm
vvcm vcm_src 0 {vcm}
rvcm vcm_src inn 100

* integrator output, 5 kohm and 1 pF
vsig sig_src 0 pwl(
+ 0n 0.601000
+ 250n 0.601000
+ 251n 0.599000
+ 450n 0.599000
+ 451n 0.601000
+ 650n 0.601000
+ 651n 0.599000
+ 850n 0.599000
+ 851n 0.602000
+ 1050n 0.602000
+ 1051n 0.598000
+ 1250n 0.598000
+ 1251n 0.601000
+ 1450n 0.601000
+ 1451n 0.601000
+ 1650n 0.601000
+ 1651n 0.599000
+ 1850n 0.599000
+ 1851n 0.599000
+ 2050n 0.599000
+ 2051n 0.900000
+ 2250n 0.900000
+ 2251n 0.599000
+ 2450n 0.599000
+ 2451n 0.300000
+ 2650n 0.300000
+ 2651n 0.601000
+ 2850n 0.601000
+ 2851n 0.800000
+ 3050n 0.800000
+ 3051n 0.400000
+ 3250n 0.400000
+ 3251n 0.601000
+ 3450n 0.601000
+ 3451n 0.599000
+ 3650n 0.599000
+ 3651n 0.570000
+ 3850n 0.570000
+ 3851n 0.572000
+ 4050n 0.572000
+ 4051n 0.574000
+ 4250n 0.574000
+ 4251n 0.576000
+ 4450n 0.576000
+ 4451n 0.578000
+ 4650n 0.578000
+ 4651n 0.580000
+ 4850n 0.580000
+ 4851n 0.582000
+ 5050n 0.582000
+ 5051n 0.584000
+ 5250n 0.584000
+ 5251n 0.586000
+ 5450n 0.586000
+ 5451n 0.588000
+ 5650n 0.588000
+ 5651n 0.590000
+ 5850n 0.590000
+ 5851n 0.590500
+ 6050n 0.590500
+ 6051n 0.591000
+ 6250n 0.591000
+ 6251n 0.591500
+ 6450n 0.591500
+ 6451n 0.592000
+ 6650n 0.592000
+ 6651n 0.592500
+ 6850n 0.592500
+ 6851n 0.593000
+ 7050n 0.593000
+ 7051n 0.593500
+ 7250n 0.593500
+ 7251n 0.594000
+ 7450n 0.594000
+ 7451n 0.594500
+ 7650n 0.594500
+ 7651n 0.595000
+ 7850n 0.595000
+ 7851n 0.595500
+ 8050n 0.595500
+ 8051n 0.596000
+ 8250n 0.596000
+ 8251n 0.596500
+ 8450n 0.596500
+ 8451n 0.597000
+ 8650n 0.597000
+ 8651n 0.597500
+ 8850n 0.597500
+ 8851n 0.598000
+ 9050n 0.598000
+ 9051n 0.598500
+ 9250n 0.598500
+ 9251n 0.599000
+ 9450n 0.599000
+ 9451n 0.599500
+ 9650n 0.599500
+ 9651n 0.600000
+ 9850n 0.600000
+ 9851n 0.600500
+ 10050n 0.600500
+ 10051n 0.601000
+ 10250n 0.601000
+ 10251n 0.601500
+ 10450n 0.601500
+ 10451n 0.602000
+ 10650n 0.602000
+ 10651n 0.602500
+ 10850n 0.602500
+ 10851n 0.603000
+ 11050n 0.603000
+ 11051n 0.603500
+ 11250n 0.603500
+ 11251n 0.604000
+ 11450n 0.604000
+ 11451n 0.604500
+ 11650n 0.604500
+ 11651n 0.605000
+ 11850n 0.605000
+ 11851n 0.605500
+ 12050n 0.605500
+ 12051n 0.606000
+ 12250n 0.606000
+ 12251n 0.606500
+ 12450n 0.606500
+ 12451n 0.607000
+ 12650n 0.607000
+ 12651n 0.607500
+ 12850n 0.607500
+ 12851n 0.608000
+ 13050n 0.608000
+ 13051n 0.608500
+ 13250n 0.608500
+ 13251n 0.609000
+ 13450n 0.609000
+ 13451n 0.609500
+ 13650n 0.609500
+ 13651n 0.610000
+ 13850n 0.610000
+ 13851n 0.612000
+ 14050n 0.612000
+ 14051n 0.614000
+ 14250n 0.614000
+ 14251n 0.616000
+ 14450n 0.616000
+ 14451n 0.618000
+ 14650n 0.618000
+ 14651n 0.620000
+ 14850n 0.620000
+ 14851n 0.622000
+ 15050n 0.622000
+ 15051n 0.624000
+ 15250n 0.624000
+ 15251n 0.626000
+ 15450n 0.626000
+ 15451n 0.628000
+ 15650n 0.628000
+ 15651n 0.630000
+ )
rsig sig_src inp 5k
csig inp 0 1p

* CLEAR pulses once after the last decision, which is a 1
vclear clear_src 0 pwl(0 0 15800n 0 15801n {vdd} 15860n {vdd} 15861n 0)
rclear clear_src clear 100

xdut inp inn clk clear q qb vdd_dut 0 comparator

* bridge input and the phase generator's d latch, plus wire
cq q 0 12f
cqb qb 0 12f

.ic v(q)=0 v(qb)={vdd} v(xdut.hold_n)={vdd} v(xdut.hold_p)=0

.control
set num_threads=1
* decisions at 1 mV need a tighter reltol than the default 1e-3 of 0.6 V
option reltol=1e-4
save clk q qb inp inn sig_src clear vmeas#branch
tran 0.5n 15900n
meas tran vsup find v(clk) at=150n
let vh = vsup/2

* checks first, then a ramp for the threshold, 0.5 mV steps within 10 mV and 2 mV outside
let worst = 0
let ones = 0
let wrong = 0
let kick = 0
let kick_vcm = 0
let last_zero = -0.032
let offset = 1
let k = 0
while k < 79
  let t_edge = 100.0n + k*200.0n
  let t_look = t_edge + 60n
  let t_before = t_edge - 2n
  let t_after = t_edge + 30n
  let t_fall = t_edge + 100n
  let t_fall_after = t_edge + 130n
  meas tran sig find v(sig_src) at=$&t_look
  meas tran qv find v(q) at=$&t_look
  meas tran qold find v(q) at=$&t_before
  let od = sig - 0.6
  let want = od gt 0
  let got = qv gt vh
  if k < 18
    if want ne got
      let wrong = wrong + 1
    end
* delay at 1 mV overdrive, from clk at the comparator to q
    let small = abs(od) lt 1.5e-3
    let moved = (qold gt vh) ne got
    if small and moved and abs(od) gt 0.9e-3
      meas tran tq when v(q)=$&vh cross=1 td=$&t_edge
      meas tran tc when v(clk)=$&vh rise=1 td=$&t_before
      let d = tq - tc
      if d gt worst
        let worst = d
      end
    end
* kickback after the decision edge and after the reset edge
    meas tran p0 find v(inp) at=$&t_before
    meas tran pmax max v(inp) from=$&t_before to=$&t_after
    meas tran pmin min v(inp) from=$&t_before to=$&t_after
    meas tran n0 find v(inn) at=$&t_before
    meas tran nmax max v(inn) from=$&t_before to=$&t_after
    meas tran nmin min v(inn) from=$&t_before to=$&t_after
    meas tran fmax max v(inp) from=$&t_fall to=$&t_fall_after
    meas tran fmin min v(inp) from=$&t_fall to=$&t_fall_after
    meas tran gmax max v(inn) from=$&t_fall to=$&t_fall_after
    meas tran gmin min v(inn) from=$&t_fall to=$&t_fall_after
    let kick = max(kick, max(abs(pmax - p0), abs(p0 - pmin)))
    let kick = max(kick, max(abs(fmax - p0), abs(p0 - fmin)))
    let kick_vcm = max(kick_vcm, max(abs(nmax - n0), abs(n0 - nmin)))
    let kick_vcm = max(kick_vcm, max(abs(gmax - n0), abs(n0 - gmin)))
  else
    if got
      if ones eq 0
        let offset = (od + last_zero)/2
      end
      let ones = ones + 1
    else
      let last_zero = od
    end
  end
  let k = k + 1
end

let delay_ns = worst*1e9
let kickback_mv = kick*1e3
let offset_mv = offset*1e3
let wrong_decisions = wrong
let kickback_vcm_mv = kick_vcm*1e3
meas tran iavg avg vmeas#branch from=100n to=15900n
let supply_ua = iavg*1e6
echo "delay_ns = $&delay_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "kickback_mv = $&kickback_mv"
echo "kickback_vcm_mv = $&kickback_vcm_mv"
echo "offset_mv = $&offset_mv"
echo "supply_ua = $&supply_ua"
meas tran q_before_clear find v(q) at=15790n
meas tran q_cleared find v(q) at=15850n
let clear_works = (q_before_clear gt vh) * (q_cleared lt vh)
echo "clear_works = $&clear_works"
.endc
.end
