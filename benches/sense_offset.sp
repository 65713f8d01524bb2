sense amplifier offset on the read path

.include ../spice/sram_control.spice
.include sense_read.spice
.include tail_on.spice

.control
set num_threads=1
option klu
* Tighten the truncation-error test as the whole-macro decks do. At the
* default, sae came up to 60 ps early against the word line.
option trtol=1
save v(clk) v(wl) v(sae) v(pch_b) v(step_go) v(xsense.latch) v(xsense.latchb) v(out) v(outb) v(dout)
+ v(tail_gate) i(vtail_drain)

* The search runs the two reads once for each step size. A read's split is
* latch - latchb in mV where sae rising reaches the tail's level, and its
* outcome whether dout went to 1. Two later differences of the latch nodes
* guide the search: a coarse one where sae reaches 90% of the supply, about
* five times the split's distance from the flip, and a fine one once the
* latch's common mode has fallen to half the supply, whose zero lies within
* about 1 mV of the flip. The first step scales with the supply. Until reads
* lie on both sides of the flip, each step aims past the flip that these
* differences point to. Then each step aims at the zero of the fine
* difference between the closest reads on either side, until those two lie
* within tolerance_mv of each other. The step at the flip is interpolated on
* the fine difference between them, and its split is read off a straight
* line fitted through every read, because the split of a single read varies
* by about 1 mV with the time steps. A search that does not bracket the flip
* within reads_max reads, or whose outcomes cross over wider than the
* tolerance, prints an error and no offset.

* search settings
* A sample whose first reads straddle a flat stretch of the split can need
* up to nine reads to close its bracket (fs_cold, seed 30).
let reads_max = 12
let tolerance_mv = 6
let step_max = 20
let slope_design = 70
let coarse_design = 5
let fine_limit = 250
let spread_min_mv = 5
let vdd_level = @vsupply[dc]
let step_first = 2.65 * vdd_level
let half = vdd_level / 2
let high = 0.9 * vdd_level
let low = 0.1 * vdd_level

* search state, one entry a read, kept in the constants plot between runs
let steps = vector(12) * 0
let splits = vector(12) * 0
let coarses = vector(12) * 0
let fines = vector(12) * 0
let rights = vector(12) * 0
let step = step_first
let count = 0
let done = 0
let failed = 0
let tail_level = 0
let first_split = 0
let lead_ns = 0

while count lt reads_max
  * read 0 from column 2, then 1 from column 3 with the step
  let gain_low = -step / vdd_level
  let gain_high = step / vdd_level
  alter estep_low gain = $&gain_low
  alter estep_high gain = $&gain_high
  tran 0.5n 26n 0 2n

  * find the level of sae at which the tail draws 100 nA a square
  let tail_current = -i(vtail_drain)
  meas tran tail_time when tail_current=2.6667e-6 rise=1
  meas tran tail_on find v(tail_gate) at=tail_time
  let const.tail_level = tail_on

  * check the read of 0
  meas tran first_clock when v(clk)=half rise=1 from=0 to=5n
  meas tran first_decision when v(sae)=tail_level rise=1 from=first_clock to=10n
  meas tran first_latch find v(xsense.latch) at=first_decision
  meas tran first_latchb find v(xsense.latchb) at=first_decision
  meas tran dout_before find v(dout) at=20n
  let const.first_split = (first_latchb - first_latch) * 1000
  if dout_before gt low
    echo "error: the read of 0 before search read $&count left dout at $&dout_before V"
    let const.failed = 1
    break
  end

  * check that the step fell after precharge and before the word line
  let precharge_off = 1
  let wordline = 0
  let step_time = 1
  meas tran precharge_off when v(pch_b)=high rise=1 from=21n to=26n
  meas tran wordline when v(wl)=low rise=1 from=21n to=26n
  meas tran step_time when v(step_go)=half rise=1 from=21n to=26n
  if (step_time lt precharge_off) | (step_time gt wordline)
    echo "error: the step of search read $&count missed the gap between precharge off and the word line"
    let const.failed = 1
    break
  end

  * measure the split and the two differences
  meas tran decision when v(sae)=tail_level rise=1 from=21n to=26n
  meas tran latch_on find v(xsense.latch) at=decision
  meas tran latchb_on find v(xsense.latchb) at=decision
  meas tran sae_high when v(sae)=high rise=1 from=21n to=26n
  meas tran latch_high find v(xsense.latch) at=sae_high
  meas tran latchb_high find v(xsense.latchb) at=sae_high
  let common = (v(xsense.latch) + v(xsense.latchb)) / 2
  let difference = v(xsense.latch) - v(xsense.latchb)
  meas tran amplified when common=half fall=1 from=decision to=26n
  meas tran fine_at find difference at=amplified
  meas tran wordline_half when v(wl)=half rise=1 from=21n to=26n
  let const.lead_ns = (decision - wordline_half) * 1e9

  * read the resolved latch and output
  meas tran out_end find v(out) at=25.9n
  meas tran outb_end find v(outb) at=25.9n
  meas tran dout_end find v(dout) at=25.9n
  let one = (out_end gt high) & (outb_end lt low) & (dout_end gt high)
  let zero = (outb_end gt high) & (out_end lt low) & (dout_end lt low)
  if (one eq 0) & (zero eq 0)
    echo "error: the latch or the output did not resolve in search read $&count"
    let const.failed = 1
    break
  end
  let const.steps[count] = step
  let const.splits[count] = (latch_on - latchb_on) * 1000
  let const.coarses[count] = (latch_high - latchb_high) * 1000
  let const.fines[count] = fine_at * 1000
  let const.rights[count] = one
  destroy all
  setplot const
  let split_now = splits[count]
  let coarse_now = coarses[count]
  let right_now = rights[count]
  let fine_now = fines[count]
  echo "sense_offset read $&count: step $&step V, split $&split_now mV, coarse $&coarse_now mV, fine $&fine_now mV, right $&right_now"
  let count = count + 1

  * fit a straight line of split against step through every read
  let sum_n = 0
  let sum_x = 0
  let sum_y = 0
  let sum_xx = 0
  let sum_xy = 0
  let index = 0
  while index lt count
    let sum_n = sum_n + 1
    let sum_x = sum_x + steps[index]
    let sum_y = sum_y + splits[index]
    let sum_xx = sum_xx + steps[index] * steps[index]
    let sum_xy = sum_xy + steps[index] * splits[index]
    let index = index + 1
  end
  * Trust the fitted slope only once the steps spread far enough to move the
  * split by several times the 1 to 2 mV by which one read varies with the
  * time steps. Two close first reads at fs_cold, seed 9, fitted a rising
  * split from that noise alone.
  let slope = slope_design
  let spread = sum_n * sum_xx - sum_x * sum_x
  if (count ge 2) & (spread gt 1e-6)
    if sqrt(spread) / sum_n * slope_design ge spread_min_mv
      let slope = (sum_x * sum_y - sum_n * sum_xy) / spread
    end
  end
  if slope le 0
    echo "error: the split did not fall as the step grew"
    let failed = 1
    break
  end
  let intercept = (sum_y + slope * sum_x) / sum_n

  * find the closest reads on each side of the flip
  let right_step = -1
  let wrong_step = step_max + 1
  let index = 0
  while index lt count
    if rights[index] eq 1
      if steps[index] gt right_step
        let right_step = steps[index]
      end
    else
      if steps[index] lt wrong_step
        let wrong_step = steps[index]
      end
    end
    let index = index + 1
  end
  let bracketed = (right_step ge 0) & (wrong_step le step_max)

  * Within a few tenths of a mV of the flip the outcome follows the time
  * steps as much as the input, so reads may cross over there. A crossing
  * narrower than the tolerance ends the search at its middle.
  if bracketed
    if right_step ge wrong_step
      if (right_step - wrong_step) * slope le tolerance_mv
        let flip_step = (right_step + wrong_step) / 2
        let done = 1
        break
      end
      echo "error: a read flipped back at a larger step ($&right_step V against $&wrong_step V)"
      let failed = 1
      break
    end
  end

  * estimate the flip from the two reads whose fine difference is smallest,
  * while it is below saturation, or else from the coarse one
  let first = -1
  let second = -1
  let index = 0
  while index lt count
    if abs(fines[index]) lt fine_limit
      if first lt 0
        let first = index
      else
        if abs(fines[index]) lt abs(fines[first])
          let second = first
          let first = index
        else
          if second lt 0
            let second = index
          else
            if abs(fines[index]) lt abs(fines[second])
              let second = index
            end
          end
        end
      end
    end
    let index = index + 1
  end
  if (first ge 0) & (second ge 0)
    if abs(fines[first] - fines[second]) lt 1e-3
      let second = -1
    end
  end
  let flip_step = step + coarse_now / coarse_design / slope
  if (first ge 0) & (second ge 0)
    let flip_step = steps[first] - fines[first] * (steps[second] - steps[first]) / (fines[second] - fines[first])
  else
    if count ge 2
      if abs(coarses[count - 2] - coarses[count - 1]) gt 1e-3
        let flip_step = step - coarse_now * (steps[count - 2] - step) / (coarses[count - 2] - coarse_now)
      end
    end
  end

  * place the next read
  if bracketed
    let width = wrong_step - right_step
    if (flip_step le right_step) | (flip_step ge wrong_step)
      let flip_step = right_step + width / 2
    end
    if width * slope le tolerance_mv
      let done = 1
      break
    end

    * Aim a little past the estimate toward the farther read, but stay within
    * the tolerance of the nearer one, so that the next read can close the
    * bracket.
    let nudge = tolerance_mv / 4 / slope
    let reach = 0.9 * tolerance_mv / slope
    if (flip_step - right_step) lt (wrong_step - flip_step)
      let step = flip_step + nudge
      if step gt right_step + reach
        let step = flip_step
      end
    else
      let step = flip_step - nudge
      if step lt wrong_step - reach
        let step = flip_step
      end
    end
    if step le right_step + 0.05 * width
      let step = right_step + 0.05 * width
    end
    if step ge wrong_step - 0.05 * width
      let step = wrong_step - 0.05 * width
    end
  else
    * one side only: aim past the estimate, and past the outermost read,
    * by more each time
    let overshoot = tolerance_mv / 2 * 2 ^ (count - 1) / slope
    if right_step ge 0
      let step = flip_step + overshoot
      if step lt right_step + overshoot
        let step = right_step + overshoot
      end
    else
      let step = flip_step - overshoot
      if step gt wrong_step - overshoot
        let step = wrong_step - overshoot
      end
    end
  end
  if (step lt 0) | (step gt step_max)
    echo "error: the search asked for a step of $&step V, outside 0 to $&step_max V"
    let failed = 1
    break
  end
end

* report only a bracketed flip, its split taken from the line
if failed eq 0
  echo "sense_offset: sae level $&tail_level V, split of the read of 0 $&first_split mV"
  if done eq 1
    let offset = intercept - slope * flip_step
    echo "offset_mv = $&offset"
    echo "offset_reads = $&count"
    echo "decision_after_wordline_ns = $&lead_ns"
  else
    echo "error: $&count search reads did not bracket the flip within $&tolerance_mv mV"
  end
end

* report the CPU time for CI
rusage time totalcputime
.endc

.end
