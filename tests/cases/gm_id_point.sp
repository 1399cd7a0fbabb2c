one device at a given gm/ID, VGS found by bisection
.lib cornerMOShv.lib {library}
.temp {temperature}
xm d g 0 b {device} w=10u l={length}u ng=2
vd d 0 {drain}
vg g 0 0
vb b 0 {bulk}
.control
let low = {low}
let high = {high}
let step = 0
while step < 50
  let middle = (low + high) / 2
  alter vg dc = {polarity} * middle
  op
  let ratio = @n.xm.n{device}[gm] / abs(@n.xm.n{device}[ids])
  if ratio > {gm_id}
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let id_per_um = abs(@n.xm.n{device}[ids]) / 10
let gm_per_um = @n.xm.n{device}[gm] / 10
let gds_per_um = @n.xm.n{device}[gds] / 10
let vgs = middle
print id_per_um gm_per_um gds_per_um vgs
.endc
.end
