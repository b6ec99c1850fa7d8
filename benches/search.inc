* Trim search, control lines: the SAR as the logic runs it, MSB first, on operating points with the
* cal source in and the comparator on. A high comparator means the output is still above the Ib4
* copy, so Ib2 must rise and the bit under trial stays. Ends with the found code on the code
* sources, cal and the comparator off, and "code = N" printed. The deck sets $hi to its supply.

alter vcal dc = $hi
alter vcen dc = $hi
set code = 0
set bit = 32
repeat 6
  let trial = $code + $bit
  set trial = "$&trial"
  let l0 = $hi * ($trial - 2 * floor($trial / 2))
  let l1 = $hi * (floor($trial / 2) - 2 * floor($trial / 4))
  let l2 = $hi * (floor($trial / 4) - 2 * floor($trial / 8))
  let l3 = $hi * (floor($trial / 8) - 2 * floor($trial / 16))
  let l4 = $hi * (floor($trial / 16) - 2 * floor($trial / 32))
  let l5 = $hi * floor($trial / 32)
  alter vd0 dc = $&l0
  alter vd1 dc = $&l1
  alter vd2 dc = $&l2
  alter vd3 dc = $&l3
  alter vd4 dc = $&l4
  alter vd5 dc = $&l5
  op
  let decision = v(cmp)
  let half = $hi / 2
  if decision > half
    set code = $trial
  end
  let next = $bit / 2
  set bit = "$&next"
end
echo "code = $code"

* the found code on the sources, cal source out, comparator off
let l0 = $hi * ($code - 2 * floor($code / 2))
let l1 = $hi * (floor($code / 2) - 2 * floor($code / 4))
let l2 = $hi * (floor($code / 4) - 2 * floor($code / 8))
let l3 = $hi * (floor($code / 8) - 2 * floor($code / 16))
let l4 = $hi * (floor($code / 16) - 2 * floor($code / 32))
let l5 = $hi * floor($code / 32)
alter vd0 dc = $&l0
alter vd1 dc = $&l1
alter vd2 dc = $&l2
alter vd3 dc = $&l3
alter vd4 dc = $&l4
alter vd5 dc = $&l5
alter vcal dc = 0
alter vcen dc = 0
