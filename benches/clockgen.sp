* Espalto clock generator testbench

.include $ROOT/spice/espalto_clockgen.spice

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* bench clock, 200 kHz through 1 kOhm
vclk clk_source 0 pulse(0 {vdd} 1u 5n 5n 2.495u 5u)
rclk clk_source clk 1k

* controls
* Edges fall mid-phase on purpose. Rising clk edges are at 1 us + 5k us.
vpd pd 0 pwl(0 {vdd} 42.3u {vdd} 42.305u 0 124.3u 0 124.305u {vdd} 137.6u {vdd} 137.605u 0)
vchop chop_en 0 pwl(0 {vdd} 64.2u {vdd} 64.205u 0 83.1u 0 83.105u {vdd}
+ 94.2u {vdd} 94.205u 0 95.0u 0 95.005u {vdd}
+ 128.0u {vdd} 128.005u 0 133.0u 0 133.005u {vdd})
vrrl rrl_en 0 pwl(0 {vdd} 100.4u {vdd} 100.405u 0 111.2u 0 111.205u {vdd})

xdut vdd vss clk pd chop_en rrl_en ph1 ph1_b ph2 ph2_b tick int_rst int_rst_b
+ cint_on cint_on_b pd_b espalto_clockgen

* switch gate loads
cph1 ph1 0 100f
cph1b ph1_b 0 100f
cph2 ph2 0 100f
cph2b ph2_b 0 100f
ctick tick 0 100f
crst int_rst 0 100f
crstb int_rst_b 0 100f
ccint cint_on 0 100f
ccintb cint_on_b 0 100f
cpdb pd_b 0 100f

* resolve the internal edges of the cells
* The default charge tolerance lets the step jump over edges of a few fF and makes
* false clock-gate glitches.
.options chgtol=1e-16

.control
set num_threads=1
save ph1 ph1_b ph2 ph2_b tick int_rst int_rst_b cint_on cint_on_b pd_b vdd vdd#branch
tran 0.1n 155u 0 5n

* set thresholds
meas tran supply find v(vdd) at=10e-6
let half = supply/2
let low = supply*0.1
let high = supply*0.9
let period = 5e-6

* measure supply current
meas tran iq_pd avg i(vdd) from=20u to=40u
meas tran iq_run avg i(vdd) from=50u to=60u
let iq_pd_na = -iq_pd*1e9
let iq_run_ua = -iq_run*1e6

* count edges from the samples
let points = length(time)
let later = time[1,points-1]
let ph1_level = v(ph1) gt half
let ph2_level = v(ph2) gt half
let tick_level = v(tick) gt half
let ph1_edges = ph1_level[1,points-1] ne ph1_level[0,points-2]
let ph2_edges = ph2_level[1,points-1] ne ph2_level[0,points-2]
let ph1_falls = ph1_level[0,points-2] gt ph1_level[1,points-1]
let ph2_falls = ph2_level[0,points-2] gt ph2_level[1,points-1]
let tick_rises = tick_level[1,points-1] gt tick_level[0,points-2]
let ph1_crossings = floor(mean(ph1_edges)*length(ph1_edges) + 0.5)
let ph2_crossings = floor(mean(ph2_edges)*length(ph2_edges) + 0.5)
let ph1_fall_count = floor(mean(ph1_falls)*length(ph1_falls) + 0.5)
let ph2_fall_count = floor(mean(ph2_falls)*length(ph2_falls) + 0.5)
let pd_window = (later lt 42.3e-6) + (later gt 124.3e-6)*(later lt 137.6e-6)
let off_window = (later gt 64.2e-6)*(later lt 83.1e-6)
let tick_pd = floor(mean(tick_rises*pd_window)*length(tick_rises) + 0.5)
let tick_chop_off = floor(mean(tick_rises*off_window)*length(tick_rises) + 0.5)

* measure the gap from straight off to crossed on
let gap_min = 1
let gap_max = -1
let strict_min = 1
let edges = 0
let k = 1
while k le ph1_fall_count
  let t_off = -1
  let t_offb = -1
  let t_on = -1
  let t_onb = -1
  let s_off = -1
  let s_offb = -1
  let s_on = -1
  let s_onb = -1
  meas tran t_off when v(ph1)=$&half fall=$&k
  let start = t_off - 1e-6
  meas tran t_offb when v(ph1_b)=$&half rise=1 td=$&start
  meas tran t_on when v(ph2)=$&half rise=1 td=$&start
  meas tran t_onb when v(ph2_b)=$&half fall=1 td=$&start
  meas tran s_off when v(ph1)=$&low fall=1 td=$&start
  meas tran s_offb when v(ph1_b)=$&high rise=1 td=$&start
  meas tran s_on when v(ph2)=$&low rise=1 td=$&start
  meas tran s_onb when v(ph2_b)=$&high fall=1 td=$&start
  let t_last = t_off
  if t_offb gt t_last
    let t_last = t_offb
  end
  let t_first = t_on
  if t_onb lt t_first
    let t_first = t_onb
  end
  let s_last = s_off
  if s_offb gt s_last
    let s_last = s_offb
  end
  let s_first = s_on
  if s_onb lt s_first
    let s_first = s_onb
  end
  if t_first - t_last lt gap_min
    let gap_min = t_first - t_last
  end
  if t_first - t_last gt gap_max
    let gap_max = t_first - t_last
  end
  if s_first - s_last lt strict_min
    let strict_min = s_first - s_last
  end
  let edges = edges + 1
  let k = k + 1
end

* measure the gap from crossed off to straight on
let k = 1
while k le ph2_fall_count
  let u_off = -1
  let u_offb = -1
  let u_on = -1
  let u_onb = -1
  let w_off = -1
  let w_offb = -1
  let w_on = -1
  let w_onb = -1
  meas tran u_off when v(ph2)=$&half fall=$&k
  let start = u_off - 1e-6
  meas tran u_offb when v(ph2_b)=$&half rise=1 td=$&start
  meas tran u_on when v(ph1)=$&half rise=1 td=$&start
  meas tran u_onb when v(ph1_b)=$&half fall=1 td=$&start
  meas tran w_off when v(ph2)=$&low fall=1 td=$&start
  meas tran w_offb when v(ph2_b)=$&high rise=1 td=$&start
  meas tran w_on when v(ph1)=$&low rise=1 td=$&start
  meas tran w_onb when v(ph1_b)=$&high fall=1 td=$&start
  let t_last = u_off
  if u_offb gt t_last
    let t_last = u_offb
  end
  let t_first = u_on
  if u_onb lt t_first
    let t_first = u_onb
  end
  let s_last = w_off
  if w_offb gt s_last
    let s_last = w_offb
  end
  let s_first = w_on
  if w_onb lt s_first
    let s_first = w_onb
  end
  if t_first - t_last lt gap_min
    let gap_min = t_first - t_last
  end
  if t_first - t_last gt gap_max
    let gap_max = t_first - t_last
  end
  if s_first - s_last lt strict_min
    let strict_min = s_first - s_last
  end
  let edges = edges + 1
  let k = k + 1
end

* count short high or low intervals on each phase
let runts = 0
let shortest = 1
let k = 1
while k lt ph1_crossings
  let c_this = -1
  let c_next = -1
  let k_next = k + 1
  meas tran c_this when v(ph1)=$&half cross=$&k
  meas tran c_next when v(ph1)=$&half cross=$&k_next
  if c_next - c_this lt 2e-6
    let runts = runts + 1
  end
  if c_next - c_this lt shortest
    let shortest = c_next - c_this
  end
  let k = k + 1
end
let k = 1
while k lt ph2_crossings
  let d_this = -1
  let d_next = -1
  let k_next = k + 1
  meas tran d_this when v(ph2)=$&half cross=$&k
  meas tran d_next when v(ph2)=$&half cross=$&k_next
  if d_next - d_this lt 2e-6
    let runts = runts + 1
  end
  if d_next - d_this lt shortest
    let shortest = d_next - d_this
  end
  let k = k + 1
end

* measure cint_on delay after each wake, in pd-gated clock cycles
let delay_worst = -1
let delay_best = 99
foreach wake 42.305e-6 137.605e-6
  let c_rise = -1
  let k_first = -1
  meas tran c_rise when v(cint_on)=$&half rise=1 td=$wake
  meas tran k_first when v(tick)=$&half rise=1 td=$wake
  let cycles = floor((c_rise - k_first)/period + 0.5) + 1
  let lag = c_rise - k_first - (cycles - 1)*period
  if c_rise lt 0 | k_first lt 0 | lag gt 20e-9 | lag lt 0
    let cycles = -1
  end
  if cycles gt delay_worst
    let delay_worst = cycles
  end
  if cycles lt delay_best
    let delay_best = cycles
  end
end
if delay_best lt 0
  let delay_worst = -1
end

* check static levels in each mode
* Each column is a time, with the expected ph1 ph2 int_rst cint_on pd_b (1 high, 0 low, 2 running).
let level_errors = 0
let held_errors = 0
compose check_time values 30e-6 55e-6 75e-6 105e-6 130e-6 150e-6
compose want_ph1 values 1 2 1 2 1 2
compose want_ph2 values 0 2 0 2 0 2
compose want_rst values 0 0 1 1 0 0
compose want_cint values 0 1 1 1 0 1
compose want_pdb values 0 1 1 1 0 1
let row = 0
while row lt length(check_time)
  let at_time = check_time[row]
  meas tran l_ph1 find v(ph1) at=$&at_time
  meas tran l_ph1b find v(ph1_b) at=$&at_time
  meas tran l_ph2 find v(ph2) at=$&at_time
  meas tran l_ph2b find v(ph2_b) at=$&at_time
  meas tran l_rst find v(int_rst) at=$&at_time
  meas tran l_rstb find v(int_rst_b) at=$&at_time
  meas tran l_cint find v(cint_on) at=$&at_time
  meas tran l_cintb find v(cint_on_b) at=$&at_time
  meas tran l_pdb find v(pd_b) at=$&at_time
  if want_ph1[row] lt 2
    if (l_ph1 gt high) ne want_ph1[row] | (l_ph1b lt low) ne want_ph1[row]
      let held_errors = held_errors + 1
    end
    if (l_ph2 gt high) ne want_ph2[row] | (l_ph2b lt low) ne want_ph2[row]
      let held_errors = held_errors + 1
    end
  end
  if (l_rst gt high) ne want_rst[row] | (l_rstb lt low) ne want_rst[row]
    let level_errors = level_errors + 1
  end
  if (l_cint gt high) ne want_cint[row] | (l_cintb lt low) ne want_cint[row]
    let level_errors = level_errors + 1
  end
  if (l_pdb gt high) ne want_pdb[row]
    let level_errors = level_errors + 1
  end
  let row = row + 1
end

* report
* A missing edge reports a failing value.
if edges lt 1
  let gap_min = -1
  let strict_min = -1
end
if ph1_crossings lt 2 | ph2_crossings lt 2
  let runts = 999
end
let nonoverlap_ns = gap_min*1e9
let nonoverlap_max_ns = gap_max*1e9
let nonoverlap_strict_ns = strict_min*1e9
let shortest_phase_us = shortest*1e6
echo "phase_edges = $&edges"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "nonoverlap_strict_ns = $&nonoverlap_strict_ns"
echo "runt_phases = $&runts"
echo "shortest_phase_us = $&shortest_phase_us"
echo "held_errors = $&held_errors"
echo "tick_pd_pulses = $&tick_pd"
echo "tick_chop_off_pulses = $&tick_chop_off"
echo "cint_on_delay_cycles = $&delay_worst"
echo "cint_on_delay_min_cycles = $&delay_best"
echo "level_errors = $&level_errors"
echo "iq_pd_na = $&iq_pd_na"
echo "iq_run_ua = $&iq_run_ua"
.endc

.end
