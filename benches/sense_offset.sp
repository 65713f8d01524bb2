sense amplifier input offset

.param diff_mv=0
.param drop_mv=75

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* bitlines: precharged, then split about a common mode just below vdd
vbl bl_source 0 pwl(0 {vdd} 1.5n {vdd} 2.5n {vdd-(drop_mv-diff_mv/2)*1m})
vblb blb_source 0 pwl(0 {vdd} 1.5n {vdd} 2.5n {vdd-(drop_mv+diff_mv/2)*1m})
rbl bl_source bl 1k
rblb blb_source blb 1k
cbl bl 0 30f
cblb blb 0 30f

* read mux on resistance
rmux bl sbl 3k
rmuxb blb sblb 3k

* controls through 1 kOhm with 200 ps edges
vpch pch_source 0 pwl(0 0 1n 0 1.2n {vdd})
rpch pch_source pch_b 1k
vsae sae_source 0 pwl(0 0 4n 0 4.2n {vdd})
rsae sae_source sae 1k

xsense sbl sblb sae pch_b out outb vdd vss sram_sense_amp
xlatch out outb sae dout vdd vss sram_output_latch
cdout dout 0 10f
.ic v(xlatch.q)=0 v(xlatch.qb)={vdd}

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
  tran 10p 8n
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
