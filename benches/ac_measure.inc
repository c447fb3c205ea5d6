.control
set num_threads=1
set units=radians
let vp = v(outp) - v(gnd)
let vn = v(outn) - v(gnd)
let gain = db((vp - vn) / (v(emf) / 2))
let reflection = db(2 * v(src) / v(emf) - 1)
let imbalance = abs(db(vp / vn))
let phase = 180 + ph(-vp / vn) * 180 / pi

* one line of each figure per frequency point
let point = 0
while point < length(frequency)
  let gain_db = gain[point]
  let s11_db = reflection[point]
  let imbalance_db = imbalance[point]
  let phase_deg = phase[point]
  print gain_db
  print s11_db
  print imbalance_db
  print phase_deg
  let point = point + 1
end
.endc
