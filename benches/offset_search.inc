* offset search on the differential test current di, included by the offset benches.
* The deck provides parameter di, a source Vstack whose current is the nominal cell read current,
* a node tstop held by a DC source at the end time of each transient (after the latch has decided),
* the supply node vdd,
* the latch enable node sae and the latch nodes xla.a and xla.b. The decision is positive when the
* BL side won (A stays high, B falls).
*
* Each transient gives two numbers: the latch's decision, the sign of v(a) - v(b) at t_stop, and
* its size: the latch's difference grows as exp(t/tau) while it regenerates, so the times t1 and t2
* where |v(a) - v(b)| last crosses 50 and 200 mV give tau = (t2 - t1)/ln 4, and the difference that
* regeneration started from, carried back to SAE's rise, 50 mV x exp(-(t1 - t_sae)/tau), grows in
* proportion to di's distance from the trip point. The search starts at di = 0 and steps to 4, 12
* and 20 uA on the side that the decision points to until the decision turns, which brackets the trip
* point in [lo, hi], the decision negative at lo and positive at hi; past 20 uA it fails. It then
* places each next point by false position on that signed size, halving the size kept at an end that
* stays twice (the Illinois rule), and ends when the bracket is narrower than 0.02 uA, or when the
* size, over the bracket's slope, puts the point within 0.01 uA of the trip point.
* Each transient makes a new plot, where the vectors of the last are out of reach, so the state of the
* search is kept in control variables and made into vectors again after each transient.
* A latch whose difference has not reached 200 mV by t_stop sits on its trip point, which ends the
* search there; t_stop must leave the latch time to regenerate from a small input. An SAE that
* does not rise, a trip point beyond 20 uA, or a search that has not converged after 16 transients
* prints an error and no figure.
.control
save v(xla.a) v(xla.b) v(sae) v(vdd) v(tstop) i(vstack)
op
let icell = -i(vstack)
set icell_v = $&icell
let vhalf = v(vdd)/2
set vhalf_v = $&vhalf
let tstop = v(tstop)
set tstop_v = $&tstop

set x_v = 0
set step_v = 0
set havelo_v = 0
set havehi_v = 0
set kept_v = 0
set evaluations_v = 0
set failed_v = 0
set done_v = 0
while $done_v eq 0
  alterparam di = $x_v
  reset
  tran 20p $tstop_v
  if $evaluations_v eq 0
    let tsae = -1
    meas tran tsae when v(sae)=$vhalf_v rise=1
    set tsae_v = $&tsae
    if tsae lt 0
      echo "error: SAE did not rise before t_stop"
      set failed_v = 1
    end
  end
  let evaluations = $evaluations_v + 1
  set evaluations_v = $&evaluations
  let dd = v(xla.a) - v(xla.b)
  let dend = dd[length(dd)-1]
  * a latch whose difference has not reached 200 mV by t_stop sits on its trip point: x is the offset
  let undecided = abs(dend) lt 0.2
  set undecided_v = $&undecided
  if $failed_v eq 1
    set done_v = 1
  end
  if $done_v eq 0
  if $undecided_v eq 1
    set done_v = 1
  else
    * the signed size of the difference that regeneration started from, carried back to SAE's rise
    let ad = abs(dd)
    meas tran t1 when ad=0.05 cross=last
    meas tran t2 when ad=0.2 cross=last
    let f = 0.05*exp(-(t1 - $tsae_v)*ln(4)/(t2 - t1))
    if dend lt 0
      let f = -f
    end
    let x = $x_v
    let kept = $kept_v
    if f gt 0
      set hi_v = $x_v
      set fhi_v = $&f
      set havehi_v = 1
      if kept eq 1
        let f_lo = $flo_v/2
        set flo_v = $&f_lo
      end
      set kept_v = 1
    else
      set lo_v = $x_v
      set flo_v = $&f
      set havelo_v = 1
      if kept eq -1
        let f_hi = $fhi_v/2
        set fhi_v = $&f_hi
      end
      set kept_v = -1
    end
    if $havelo_v eq 1
      if $havehi_v eq 1
        set step_v = 4
      end
    end
    if $step_v lt 4
      * no bracket yet: step away from zero on the side that the decision points to
      set kept_v = 0
      let step = $step_v + 1
      set step_v = $&step
      let size = 4e-6
      if $step_v eq 2
        let size = 12e-6
      end
      if $step_v eq 3
        let size = 20e-6
      end
      if $step_v eq 4
        echo "error: offset outside +-20 uA"
        set failed_v = 1
        set done_v = 1
      end
      let x = -size
      if f lt 0
        let x = size
      end
      set x_v = $&x
    else
      let lo = $lo_v
      let hi = $hi_v
      let f_lo = $flo_v
      let f_hi = $fhi_v
      let slope = (f_hi - f_lo)/(hi - lo)
      if hi - lo lt 0.02e-6
        let x = (lo + hi)/2
        set x_v = $&x
        set done_v = 1
      end
      if abs(f)/slope lt 0.01e-6
        set done_v = 1
      end
      if $done_v eq 0
        let x = hi - f_hi*(hi - lo)/(f_hi - f_lo)
        set x_v = $&x
      end
    end
  end
  end
  if $done_v eq 0
    if $evaluations_v ge 16
      echo "error: the offset search did not converge in 16 transients"
      set failed_v = 1
      set done_v = 1
    end
  end
end

if $failed_v eq 0
  let ioffset_ua = 1e6*$x_v
  let icell_ua = 1e6*$icell_v
  let ioffset_per_icell = ioffset_ua/icell_ua
  let offset_transients = $evaluations_v
  print ioffset_ua icell_ua ioffset_per_icell offset_transients
end
.endc
