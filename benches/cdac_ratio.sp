cdac ratio: each group's capacitance to the top plate against its weight, by .ac

xdut top b8a b8b b7a b7b b6a b6b b5a b5b b4a b4b b3a b3b b2a b2b b1a b1b b0 bd vss cdac

vtop top 0 dc 0 ac 0
vb8a b8a 0 dc 0 ac 0
vb8b b8b 0 dc 0 ac 0
vb7a b7a 0 dc 0 ac 0
vb7b b7b 0 dc 0 ac 0
vb6a b6a 0 dc 0 ac 0
vb6b b6b 0 dc 0 ac 0
vb5a b5a 0 dc 0 ac 0
vb5b b5b 0 dc 0 ac 0
vb4a b4a 0 dc 0 ac 0
vb4b b4b 0 dc 0 ac 0
vb3a b3a 0 dc 0 ac 0
vb3b b3b 0 dc 0 ac 0
vb2a b2a 0 dc 0 ac 0
vb2b b2b 0 dc 0 ac 0
vb1a b1a 0 dc 0 ac 0
vb1b b1b 0 dc 0 ac 0
vb0 b0 0 dc 0 ac 0
vbd bd 0 dc 0 ac 0
vvss vss 0 dc 0 ac 0

.control
set num_threads=1
let omega = 2 * pi * 1e6
compose units values 128 128 64 64 32 32 16 16 8 8 4 4 2 2 1 1 1 1

* -1 marks a run that did not finish, and each run's plot is destroyed after it is read, so that
* an analysis that fails silently leaves nothing behind to be read again
let to_top = vector(18) * 0 - 1
let load = vector(18) * 0 - 1
let top_total = -1
let top_vss = -1
let k = 0

* one group driven at a time, every other terminal at ac ground
foreach name b8a b8b b7a b7b b6a b6b b5a b5b b4a b4b b3a b3b b2a b2b b1a b1b b0 bd
  alter v$name acmag = 1
  ac lin 1 1meg 1meg
  let const.to_top[const.k] = imag(i(vtop)) / const.omega
  let const.load[const.k] = -imag(i(v$name)) / const.omega
  alter v$name acmag = 0
  let const.k = const.k + 1
  destroy all
end

* the top plate driven: the rest of its capacitance is to vss and the substrate
alter vtop acmag = 1
ac lin 1 1meg 1meg
let const.top_total = -imag(i(vtop)) / const.omega
let const.top_vss = imag(i(vvss)) / const.omega
alter vtop acmag = 0
destroy all
setplot const

if k ne 18 or vecmin(to_top) le 0 or vecmin(load) le 0 or top_total le 0 or top_vss lt 0
  echo "cdac_ratio: a run or a measurement did not finish"
  quit 1
end

let lsb = mean(to_top) * length(to_top) / 512
let error = to_top / lsb - units
let worst = vecmax(abs(error))
let parasitic = top_total - mean(to_top) * length(to_top)

let k = 0
foreach name b8a b8b b7a b7b b6a b6b b5a b5b b4a b4b b3a b3b b2a b2b b1a b1b b0 bd
  let e = error[k]
  let c = to_top[k] * 1e15
  let l = load[k] * 1e15
  echo "{$name}_error_lsb = $&e"
  echo "{$name}_to_top_fF = $&c"
  echo "{$name}_load_fF = $&l"
  let k = k + 1
end

let lsb_ff = lsb * 1e15
let parasitic_ff = parasitic * 1e15
let vss_ff = top_vss * 1e15
echo "lsb_fF = $&lsb_ff"
echo "top_parasitic_fF = $&parasitic_ff"
echo "top_vss_fF = $&vss_ff"
echo "ratio_error_lsb = $&worst"
.endc

.end
