* JARRO model blocks: charging current of each trim bit

.param code=0 hold=0.25
.include benches/model/core.spi

* C1 charging with its ramp held, C2 reset
vhold ramp1 0 {hold}
vphase1 phase1 0 {vdd}
vphase2 phase2 0 0
rphase1 phase1 ph1 1k
rphase2 phase2 ph2 1k

.control
* hold the ramp at half the threshold
op
let hold = v(vth) / 2
alterparam hold = $&hold
echo "vth_dc = $&v(vth)" > current.meta
echo "hold = $&hold" >> current.meta

* step through the fixed units and each bit alone, then every bit
foreach code 0 1 2 4 8 16 32 64 127
  alterparam code = $code
  reset
  op
  let current = i(vhold)
  echo "current_$code = $&current" >> current.meta
end
.endc
