JARRO ripple bench
.include spice/jarro.spice
.include benches/harness.spi

* A clean run of 14 periods shows that the oscillator has settled from its
* third rising edge on. Each phase repeats that start on a clean supply, then
* a 13 MHz square wave of ripple_vpp starts four periods in, at one of eight
* phases of its own cycle. Starting at several phases keeps a run that pulls into
* lock with the ripple from reading a falsely small deviation.
.param code=64 ripple_vpp=50m ripple_period={1/13e6} t_clean=1 phase=0
.param t_on={t_clean + phase*ripple_period/8}
.csparam supply = {vdd}
.csparam start = {t_on}

* supply: DC, the square wave, and a step that centres it on vdd
vdc vsup rippled {vdd}
vsquare rippled centred pulse(0 {ripple_vpp} {t_on} 1n 1n {ripple_period/2-1n} {ripple_period})
vcentre centred 0 pulse(0 {-ripple_vpp/2} {t_on} 1n 1n 1 2)
.ic v(xdut.ramp1)=0 v(xdut.ramp2)=0 v(xdut.xlatch.q)=0

.control
save v(clk)
echo "vdd = $&supply" > ripple.meta
echo "phases = 8" >> ripple.meta

* size the records from the clean period: 14 periods clean, then for each
* phase 4 periods clean and 41 rippled.
* Keep loop vectors in the const plot, because each tran makes a new current plot.
let half = supply / 2
tran 10n 6u
meas tran two_periods trig v(clk) val=$&half rise=2 targ v(clk) val=$&half rise=4
setplot const
let period = tran1.two_periods / 2
let settle = 14 * period
reset
tran 10n $&settle
wrdata ripple_clean.txt v(clk)
setplot const
let head = 4 * period
alterparam t_clean = $&head

let phase_index = 0
while phase_index < 8
  alterparam phase = $&phase_index
  reset
  let stop = start + 41 * period
  tran 10n $&stop
  wrdata ripple_{$&phase_index}.txt v(clk)
  echo "t_on{$&phase_index} = $&start" >> ripple.meta
  setplot const
  let phase_index = phase_index + 1
end
.endc
.end
