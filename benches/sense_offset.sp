sense amplifier input offset on the read column

.include ../spice/sram_control.spice

* signed differential sbl - sblb under search, in mV
.param diff_mv=0

* precharge, column of 16 cells, mux, sense amplifiers, output latches and
* sae driver of one bit, with their wire loads
.include sense_column.spice

* start every output latch at dout 0
.ic v(xlatch.q)=0 v(xlatch.qb)={vdd}
.ic v(xlatch1.q)=0 v(xlatch1.qb)={vdd}
.ic v(xlatch2.q)=0 v(xlatch2.qb)={vdd}
.ic v(xlatch3.q)=0 v(xlatch3.qb)={vdd}

* Split the bitlines at the sense point: one stays at the supply and the
* other is lowered by the differential. Precharge is off from the start, so
* each bitline floats from time 0 at its level with its own capacitance, and
* the latch's kickback lands on the real column when sae rises. ngspice
* evaluates these .ic values again at every reset after alterparam; the
* control block checks the levels of every step.
.ic v(bl0)={vdd - (abs(diff_mv) - diff_mv) / 2 * 1m} v(blb0)={vdd - (abs(diff_mv) + diff_mv) / 2 * 1m}
.ic v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd}

.control
set num_threads=1
let low = -64
let high = 64
let low_seen = 0
let high_seen = 0
let failed = 0
let step = 1

* bisect on sbl minus sblb, one transient a step, 0.5 mV at the end
while step le 8
  let middle = (low + high) / 2
  alterparam diff_mv = $&middle
  reset
  tran 10p 5n

  * check that the bitlines started at this step's split
  let split_mv = (v(bl0)[0] - v(blb0)[0]) * 1000
  if abs(split_mv - middle) gt 0.01
    echo "error: step $&step started at a split of $&split_mv mV, not $&middle mV"
    let failed = 1
    break
  end

  * read the latch and the output at the end
  let last = length(time) - 1
  let half = v(vdd)[last] / 2
  let one = v(out)[last] gt half & v(outb)[last] lt half & v(dout)[last] gt half
  let zero = v(outb)[last] gt half & v(out)[last] lt half & v(dout)[last] lt half
  if one
    let high = middle
    let high_seen = 1
    echo "sense_offset step $&step: $&middle mV reads 1"
  else
    if zero
      let low = middle
      let low_seen = 1
      echo "sense_offset step $&step: $&middle mV reads 0"
    else
      echo "error: sense amplifier or output latch did not resolve at $&middle mV"
      let failed = 1
      break
    end
  end
  destroy all
  let step = step + 1
end

* report only a bracketed offset, the differential at which the read flips
if failed = 0
  if low_seen & high_seen
    let offset = (low + high) / 2
    echo "offset_mv = $&offset"
  else
    echo "error: offset outside +-64 mV, the search never bracketed it"
  end
end

* report the CPU time for CI
rusage time totalcputime
.endc

.end
