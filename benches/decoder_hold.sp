decoder hold from the precharged state into a stall with CP high

* A held line leaks about 50 fA at tt and 25 C, while the default gmin puts
* 1 pS across every junction. Keep gmin far below the leakage, or the bench
* measures gmin instead of the cell.
.options gmin=1e-17

* Integrate with gear, because the trapezoidal rule rings on the stiff nodes
* over steps of seconds and moves a held line by tens of mV.
.options method=gear

xdut C0 C1 C2 CP D0 D1 D2 D3 D4 D5 D6 D7 VPWR VGND VPB VNB tc_bdec3_1

* feed the cell
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0

* precharge with CP low, raise CP at 1 ns and set C per code below
vcp CP 0 pwl(0 0 1n 0 1.05n {vdd})
vc0 C0 0 0
vc1 C1 0 0
vc2 C2 0 0

.csparam vdd={vdd}

.control
set num_threads=1

* The lines must move less than this over the last decade of the stall.
let bound_mv = 1

let lowest = 2 * vdd
let worst_code = -1
let worst_line = -1
let failures = 0

let code = 0
while code < 8
  alter vc0 dc = vdd * (code % 2)
  alter vc1 dc = vdd * (floor(code / 2) % 2)
  alter vc2 dc = vdd * floor(code / 4)

  * Run 1000 s into the stall, because a line held by leakage alone takes
  * seconds to settle at low temperature. Keep the largest step at 1 s,
  * because ngspice's least step is 1e-11 of it and must stay well under
  * the CP ramp.
  tran 1n 1000 0 1
  let selected = 7 - code
  let last = length(time) - 1
  let late = time[last]
  let early = late / 10
  if late < 999
    echo Error: code $&code stopped at $&late s before the end of the stall
    let failures = failures + 1
  end

  * find the points around a decade before the end
  let below = 0
  let above = last
  while above - below > 1
    let middle = floor((below + above) / 2)
    if time[middle] < early
      let below = middle
    else
      let above = middle
    end
  end
  let share = (early - time[below]) / (time[above] - time[below])

  * check the precharge and the selected line
  let line = 0
  while line < 8
    let start = v(d$&line)[0]
    if start < 0.9 * vdd
      echo Error: D$&line is at $&start V before CP rises for code $&code and is not precharged
      let failures = failures + 1
    end
    let line = line + 1
  end
  let end_level = v(d$&selected)[last]
  if end_level > 0.1 * vdd
    echo Error: code $&code leaves the selected line D$&selected at $&end_level V
    let failures = failures + 1
  end

  * find the lowest unselected line at the end
  let lowest_here = 2 * vdd
  let line_here = -1
  let line = 0
  while line < 8
    if line <> selected
      let level = v(d$&line)[last]
      if level < lowest_here
        let lowest_here = level
        let line_here = line
      end
    end
    let line = line + 1
  end

  * compare it with its level a decade earlier
  let below_level = v(d$&line_here)[below]
  let above_level = v(d$&line_here)[above]
  let early_level = below_level + share * (above_level - below_level)
  let moved_mv = 1000 * abs(lowest_here - early_level)
  echo code $&code selects D$&selected and D$&line_here settles lowest at $&lowest_here V after moving $&moved_mv mV in the last decade
  if moved_mv > bound_mv
    echo Error: code $&code has not settled as D$&line_here moved $&moved_mv mV from $&early s to $&late s against a bound of $&bound_mv mV
    let failures = failures + 1
  end

  if lowest_here < lowest
    let lowest = lowest_here
    let worst_code = code
    let worst_line = line_here
  end
  destroy all
  let code = code + 1
end

* print the figures only from a run where every code settled
if failures > 0
  echo Error: $&failures checks failed and no droop is given
  quit 1
end
let droop = 1000 * (vdd - lowest)
echo droop_mv = $&droop
echo worst_code = $&worst_code
echo worst_line = $&worst_line
.endc

.end
