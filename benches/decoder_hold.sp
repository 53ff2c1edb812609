decoder hold with CP high

* A held line leaks about 50 fA at tt and 25 C, while the default gmin puts
* 1 pS across every junction. Keep gmin far below the leakage, or the bench
* measures gmin instead of the cell.
.options gmin=1e-17

xdut C0 C1 C2 CP D0 D1 D2 D3 D4 D5 D6 D7 VPWR VGND VPB VNB tc_bdec3_1

* feed the cell
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0

* hold CP high and set C per code below
vcp CP 0 {vdd}
vc0 C0 0 0
vc1 C1 0 0
vc2 C2 0 0

.csparam vdd={vdd}

.control
let lowest = 2 * vdd
let worst_code = -1
let worst_line = -1

* settle every code with CP high
let code = 0
while code < 8
  alter vc0 dc = vdd * (code % 2)
  alter vc1 dc = vdd * (floor(code / 2) % 2)
  alter vc2 dc = vdd * floor(code / 4)

  * The unselected lines float, so their operating point is the level that a
  * stall of unlimited length settles to.
  op

  * find the lowest unselected line
  let selected = 7 - code
  let lowest_here = 2 * vdd
  let line = 0
  while line < 8
    if line <> selected
      let level = v(d$&line)
      if level < lowest_here
        let lowest_here = level
        let line_here = line
      end
    end
    let line = line + 1
  end
  echo code $&code selects D$&selected and D$&line_here settles lowest at $&lowest_here V

  if lowest_here < lowest
    let lowest = lowest_here
    let worst_code = code
    let worst_line = line_here
  end
  let code = code + 1
end

let droop = 1000 * (vdd - lowest)
echo droop_mv = $&droop
echo worst_code = $&worst_code
echo worst_line = $&worst_line
.endc

.end
