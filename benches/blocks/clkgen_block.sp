clkgen block testbench

.param period={1/16384}
.param release={1.7*period}
.param reassert={10.25*period}
.csparam period={period}

vdd vdd 0 {vdd}
vclk clk_source 0 PULSE(0 {vdd} 0 20n 20n {period/2-20n} {period})
rclk clk_source clk 1k
vpd pd 0 PWL(0 {vdd} {release} {vdd} {release+20n} 0 {reassert} 0 {reassert+20n} {vdd})

* TIME STEP BREAKPOINTS
* The filter benches' breakpoints at every clk edge and after the pd release, which follows the second pass.
.param tclk = {period}
.param trel = {release}
.param tclkdelay = 0
.include benches/breakpoints.sp

xdut clk pd p1 p1b p1d p1db p2 p2b p2d p2db rst rstb prech tie tieb vdd 0 clkgen

* LOADS
* 8.6 um square MIM plates: 123 fF at cap_wcs, 112 fF typical, 101 fF at cap_bcs.
xload_p1 p1 0 cap_cmim w=8.6u l=8.6u
xload_p1b p1b 0 cap_cmim w=8.6u l=8.6u
xload_p1d p1d 0 cap_cmim w=8.6u l=8.6u
xload_p1db p1db 0 cap_cmim w=8.6u l=8.6u
xload_p2 p2 0 cap_cmim w=8.6u l=8.6u
xload_p2b p2b 0 cap_cmim w=8.6u l=8.6u
xload_p2d p2d 0 cap_cmim w=8.6u l=8.6u
xload_p2db p2db 0 cap_cmim w=8.6u l=8.6u
xload_rst rst 0 cap_cmim w=8.6u l=8.6u
xload_rstb rstb 0 cap_cmim w=8.6u l=8.6u
xload_prech prech 0 cap_cmim w=8.6u l=8.6u
xload_tie tie 0 cap_cmim w=8.6u l=8.6u
xload_tieb tieb 0 cap_cmim w=8.6u l=8.6u

.control
* The second pass releases pd 15 ns before a rising clk edge.
let pass = 0
repeat 2
  if pass = 0
    set tag = ""
  else
    let near = 2*period - 15n
    alterparam release = $&near
    reset
    set tag = "_near"
  end
  let stop = 11*period
  * From zero with pd high, as the filter benches start: the powered-down clock generator has stack
  * nodes between two devices that are both off, and its operating point failed in mismatch samples.
  tran 10n $&stop 0 100n uic
  rusage time

  let supply = v(vdd)[0]
  let vh = supply/2
  let v10 = 0.1*supply
  let v90 = 0.9*supply
  let half = period/2
  let missing = 0

  * PD EDGES
  let t_pd = -1
  let t_pd_on = -1
  meas tran t_pd when v(pd)=$&vh fall=1 > /dev/null
  meas tran t_pd_on when v(pd)=$&v10 rise=1 td=$&t_pd > /dev/null
  let missing = missing + (t_pd lt 0) + (t_pd_on lt 0)

  * PHASE EDGES
  * Delays are taken against the fall of the early phase that ends at each clk edge.
  let gap_min = 1
  let late_min = 1
  let late_max = 0
  let dead_max = 0
  let skew_max = 0
  let edge_max = 0
  let n = ceil((t_pd + 200n)/half)
  let n_last = floor((t_pd_on - 3u)/half)
  while n le n_last
    let ts = n*half - 100n
    if n - 2*floor(n/2) = 0
      set fe = p2
      set fl = p2d
      set re = p1
      set rl = p1d
    else
      set fe = p1
      set fl = p1d
      set re = p2
      set rl = p2d
    end

    let late = 1
    let dead = 1
    let dead_late = 1
    meas tran late trig v($fe) val=$&vh fall=1 td=$&ts targ v($fl) val=$&vh fall=1 td=$&ts > /dev/null
    meas tran dead trig v($fe) val=$&vh fall=1 td=$&ts targ v($re) val=$&vh rise=1 td=$&ts > /dev/null
    meas tran dead_late trig v($fe) val=$&vh fall=1 td=$&ts targ v($rl) val=$&vh rise=1 td=$&ts > /dev/null
    let missing = missing + (late gt 0.5) + (dead gt 0.5) + (dead_late gt 0.5)
    let rise_first = (dead + dead_late - abs(dead - dead_late))/2
    let fall_last = (late + abs(late))/2
    let gap = rise_first - fall_last
    if gap lt gap_min
      let gap_min = gap
    end
    if late lt late_min
      let late_min = late
    end
    if late gt late_max
      let late_max = late
    end
    if dead gt dead_max
      let dead_max = dead
    end

    * COMPLEMENTS AND EDGE TIMES
    foreach line $fe $fl
      let skew = 1
      let edge = 1
      let edge_comp = 1
      meas tran skew trig v($line) val=$&vh fall=1 td=$&ts targ v({$line}b) val=$&vh rise=1 td=$&ts > /dev/null
      meas tran edge trig v($line) val=$&v90 fall=1 td=$&ts targ v($line) val=$&v10 fall=1 td=$&ts > /dev/null
      meas tran edge_comp trig v({$line}b) val=$&v10 rise=1 td=$&ts targ v({$line}b) val=$&v90 rise=1 td=$&ts > /dev/null
      let missing = missing + (skew gt 0.5) + (edge gt 0.5) + (edge_comp gt 0.5)
      let skew_max = (skew_max + abs(skew) + abs(skew_max - abs(skew)))/2
      let edge_max = (edge_max + edge + abs(edge_max - edge))/2
      let edge_max = (edge_max + edge_comp + abs(edge_max - edge_comp))/2
    end
    foreach line $re $rl
      let skew = 1
      let edge = 1
      let edge_comp = 1
      meas tran skew trig v($line) val=$&vh rise=1 td=$&ts targ v({$line}b) val=$&vh fall=1 td=$&ts > /dev/null
      meas tran edge trig v($line) val=$&v10 rise=1 td=$&ts targ v($line) val=$&v90 rise=1 td=$&ts > /dev/null
      meas tran edge_comp trig v({$line}b) val=$&v90 fall=1 td=$&ts targ v({$line}b) val=$&v10 fall=1 td=$&ts > /dev/null
      let missing = missing + (skew gt 0.5) + (edge gt 0.5) + (edge_comp gt 0.5)
      let skew_max = (skew_max + abs(skew) + abs(skew_max - abs(skew)))/2
      let edge_max = (edge_max + edge + abs(edge_max - edge))/2
      let edge_max = (edge_max + edge_comp + abs(edge_max - edge_comp))/2
    end
    let n = n + 1
  end

  * OVERLAP FROM HALF A PERIOD ON
  let any1 = (v(p1) + v(p1d) + abs(v(p1) - v(p1d)))/2
  let any2 = (v(p2) + v(p2d) + abs(v(p2) - v(p2d)))/2
  let both = (any1 + any2 - abs(any1 - any2))/2
  let powered = time gt half
  let overlap = vecmax(both*powered)

  * RESET RELEASE
  let t_rst = -1
  meas tran t_rst when v(rst)=$&vh fall=1 td=$&t_pd > /dev/null
  let missing = missing + (t_rst lt 0)
  let ts = t_rst - 2u
  let p2_to_rst = 1
  let p2d_to_rst = 1
  let rst_to_p1 = 1
  meas tran p2_to_rst trig v(p2) val=$&vh fall=1 td=$&ts targ v(rst) val=$&vh fall=1 td=$&ts > /dev/null
  meas tran p2d_to_rst trig v(p2d) val=$&vh fall=1 td=$&ts targ v(rst) val=$&vh fall=1 td=$&ts > /dev/null
  meas tran rst_to_p1 trig v(rst) val=$&vh fall=1 td=$&ts targ v(p1) val=$&vh rise=1 td=$&ts > /dev/null
  let missing = missing + (p2_to_rst gt 0.5) + (p2d_to_rst gt 0.5) + (rst_to_p1 gt 0.5)
  let p2_out = (p2_to_rst + p2d_to_rst - abs(p2_to_rst - p2d_to_rst))/2
  let rst_edge = floor((t_rst - 10n)/period) - floor((t_pd - 10n)/period)

  * START-UP OUTPUTS
  * The precharge and the ties must both end at least a period before the reset opens.
  let t_prech = -1
  let t_tie = -1
  meas tran t_prech when v(prech)=$&vh fall=1 td=$&t_pd > /dev/null
  meas tran t_tie when v(tie)=$&vh fall=1 td=$&t_pd > /dev/null
  let missing = missing + (t_prech lt 0) + (t_tie lt 0)

  * RESET GLITCHES
  let before = t_rst - 50n
  let after = t_rst + 50n
  let until = t_pd_on - 10n
  let rst_low = 1e3
  let rstb_high = 1e3
  let rst_high = 1e3
  let rstb_low = 1e3
  meas tran rst_low min v(rst) from=$&half to=$&before > /dev/null
  meas tran rstb_high max v(rstb) from=$&half to=$&before > /dev/null
  meas tran rst_high max v(rst) from=$&after to=$&until > /dev/null
  meas tran rstb_low min v(rstb) from=$&after to=$&until > /dev/null
  let missing = missing + (rst_low gt 1e2) + (rstb_high gt 1e2) + (rst_high gt 1e2) + (rstb_low gt 1e2)
  let glitch = (supply - rst_low + rstb_high + abs(supply - rst_low - rstb_high))/2
  let glitch = (glitch + rst_high + abs(glitch - rst_high))/2
  let glitch = (glitch + supply - rstb_low + abs(glitch - supply + rstb_low))/2

  * HOLD OF THE STORED COUNT
  * Every latch of the counter keeps its state as charge on 100 fF between refreshes. The output latches
  * hold longest (a whole period at 1, half a period at 0 against a high input), so their drift bounds
  * that of the masters and slaves, which hold for half a period: the largest distance of o1, o2 and o4
  * from the rail that they hold, at 0 from the release until a microsecond before their count leaves
  * them and at 1 from a microsecond after until pd rises again.
  let hold = 0
  let t_out1 = t_prech
  let t_out2 = t_tie
  let t_out4 = t_rst
  foreach k 1 2 4
    let held_to = t_out$k - 1u
    let held_from = t_out$k + 1u
    let level0 = 1e3
    let level1 = 1e3
    meas tran level0 max v(xdut.o$k) from=$&t_pd to=$&held_to > /dev/null
    meas tran level1 min v(xdut.o$k) from=$&held_from to=$&until > /dev/null
    let missing = missing + (level0 gt 1e2) + (level1 gt 1e2)
    let hold = (hold + level0 + abs(hold - level0))/2
    let hold = (hold + supply - level1 + abs(hold - supply + level1))/2
  end

  * INNER NODES OF THE DELAY PULL-UPS
  * Largest excursion of an inner node of a delay pull-up above vdd, from half a period on. A node
  * between two devices that turn off together was once pumped 0.9 V above its well here.
  let pullup_over = -1e3
  foreach node delay1_s1 delay1_s2 delay2_s1 delay2_s2 guard1_s1 guard1_s2 guard2_s1 guard2_s2
    let excursion = vecmax(v(xdut.$node)*powered) - supply
    let pullup_over = (pullup_over + excursion + abs(pullup_over - excursion))/2
  end

  * POWER-DOWN AGAIN
  * p1 parks low and p2 high.
  let rst_on = 1
  let p1_off = 1
  let p1d_off = 1
  meas tran rst_on trig v(pd) val=$&v10 rise=1 td=$&until targ v(rst) val=$&vh rise=1 td=$&until > /dev/null
  meas tran p1_off trig v(pd) val=$&v10 rise=1 td=$&until targ v(p1) val=$&vh fall=1 td=$&until > /dev/null
  meas tran p1d_off trig v(pd) val=$&v10 rise=1 td=$&until targ v(p1d) val=$&vh fall=1 td=$&until > /dev/null
  let missing = missing + (rst_on gt 0.5) + (p1_off gt 0.5) + (p1d_off gt 0.5)
  let settled = t_pd_on + 1u
  let parked = 0
  foreach line p1 p1d p2b p2db
    let level = 1e3
    meas tran level max v($line) from=$&settled to=$&stop > /dev/null
    let missing = missing + (level gt 1e2)
    let parked = (parked + level + abs(parked - level))/2
  end
  foreach line p1b p1db p2 p2d
    let level = 1e3
    meas tran level min v($line) from=$&settled to=$&stop > /dev/null
    let missing = missing + (level gt 1e2)
    let parked = (parked + supply - level + abs(parked - supply + level))/2
  end

  * SUPPLY CURRENT
  * Eight whole periods from the first rising clk edge after the release, and one
  * whole period in power-down before it.
  let run_from = ceil((t_pd - 10n)/period)*period
  let run_to = run_from + 8*period
  let pd_from = half
  let pd_to = 3*half
  let idd_run = 1e3
  let idd_off = 1e3
  meas tran idd_run avg i(vdd) from=$&run_from to=$&run_to > /dev/null
  meas tran idd_off avg i(vdd) from=$&pd_from to=$&pd_to > /dev/null
  let missing = missing + (idd_run gt 1e2) + (idd_off gt 1e2)

  * FIGURES
  if missing gt 0
    echo "note: $&missing measures$tag found nothing"
    foreach name gap_ns late_min_ns late_max_ns edge_ns skew_ns dead_max_ns overlap_mv rst_periods rst_edge p2_to_rst_ns rst_to_p1_ns rst_glitch_mv rst_on_ns park_ns parked_mv idd_na idd_pd_na prech_periods tie_periods tie_to_rst_periods hold_mv pullup_over_mv
      echo "$name$tag = failed"
    end
  else
    let gap_ns = gap_min*1e9
    let late_min_ns = late_min*1e9
    let late_max_ns = late_max*1e9
    let edge_ns = edge_max*1e9
    let skew_ns = skew_max*1e9
    let dead_max_ns = dead_max*1e9
    let overlap_mv = overlap*1e3
    let rst_periods = (t_rst - t_pd)/period
    let prech_periods = (t_prech - t_pd)/period
    let tie_periods = (t_tie - t_pd)/period
    let tie_to_rst_periods = (t_rst - t_tie)/period
    let p2_to_rst_ns = p2_out*1e9
    let rst_to_p1_ns = rst_to_p1*1e9
    let rst_glitch_mv = glitch*1e3
    let rst_on_ns = rst_on*1e9
    let park_ns = ((p1_off + p1d_off + abs(p1_off - p1d_off))/2)*1e9
    let parked_mv = parked*1e3
    let idd_na = -idd_run*1e9
    let idd_pd_na = -idd_off*1e9
    let hold_mv = hold*1e3
    let pullup_over_mv = pullup_over*1e3
    echo "gap_ns$tag = $&gap_ns"
    echo "late_min_ns$tag = $&late_min_ns"
    echo "late_max_ns$tag = $&late_max_ns"
    echo "edge_ns$tag = $&edge_ns"
    echo "skew_ns$tag = $&skew_ns"
    echo "dead_max_ns$tag = $&dead_max_ns"
    echo "overlap_mv$tag = $&overlap_mv"
    echo "rst_periods$tag = $&rst_periods"
    echo "prech_periods$tag = $&prech_periods"
    echo "tie_periods$tag = $&tie_periods"
    echo "tie_to_rst_periods$tag = $&tie_to_rst_periods"
    echo "rst_edge$tag = $&rst_edge"
    echo "p2_to_rst_ns$tag = $&p2_to_rst_ns"
    echo "rst_to_p1_ns$tag = $&rst_to_p1_ns"
    echo "rst_glitch_mv$tag = $&rst_glitch_mv"
    echo "rst_on_ns$tag = $&rst_on_ns"
    echo "park_ns$tag = $&park_ns"
    echo "parked_mv$tag = $&parked_mv"
    echo "idd_na$tag = $&idd_na"
    echo "idd_pd_na$tag = $&idd_pd_na"
    echo "hold_mv$tag = $&hold_mv"
    echo "pullup_over_mv$tag = $&pullup_over_mv"
  end
  let pass = pass + 1
end
.endc

.end
