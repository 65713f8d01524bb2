offset search with a second transient

.control
let step = 1
while step le 8
  reset
  tran 10p 5n
  tran 10p 5n
  let last = length(time) - 1
  let half = v(vdd)[last] / 2
  let one = v(out)[last] gt half & v(outb)[last] lt half & v(dout)[last] gt half
  let step = step + 1
end
.endc

.end
