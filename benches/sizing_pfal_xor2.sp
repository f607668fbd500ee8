* js_pfal_xor2 sizing: two slices in a chain on a four-phase sinusoidal power-clock

* One point of the sizing sweep. jouleslice.sizing rewrites the corner, temperature and parameter lines
* below for each point, and writes js_pfal_xor2_sized.spice from the xschem netlist with widths {wn} for the
* tree NMOS, {wl} for the latch NMOS and {wp} for the PMOS.
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vpc=1.2 fpc=13.56e6 wn=0.50u wp=0.30u cwire=0 wl=0.30u
.csparam vpc={vpc}
.csparam fpc={fpc}
.include js_pfal_xor2_sized.spice

* power-clock phases, PC0 leading PC1 by 90 degrees and PC1 leading PC2
Vpc0 pc0 0 SIN({vpc/2} {vpc/2} {fpc} 0 0 0)
Vpc1 pc1 0 SIN({vpc/2} {vpc/2} {fpc} 0 0 -90)
Vpc2 pc2 0 SIN({vpc/2} {vpc/2} {fpc} 0 0 -180)

* operands of the first slice, one cycle of PC0 per bit, switched at the PC0 troughs
* A = 0 1 1 0 0 0 1 1 0 1 and B = 0 0 1 1 0 1 1 0 0 0, so Y flips every cycle and is 1 in odd cycles
Ba1 a1 0 V = v(pc0) * pwl(floor(time*fpc + 0.25), 0,0, 1,1, 2,1, 3,0, 4,0, 5,0, 6,1, 7,1, 8,0, 9,1, 10,0)
Ba1n a1n 0 V = v(pc0) * (1 - pwl(floor(time*fpc + 0.25), 0,0, 1,1, 2,1, 3,0, 4,0, 5,0, 6,1, 7,1, 8,0, 9,1, 10,0))
Bb1 b1 0 V = v(pc0) * pwl(floor(time*fpc + 0.25), 0,0, 1,0, 2,1, 3,1, 4,0, 5,1, 6,1, 7,0, 8,0, 9,0, 10,0)
Bb1n b1n 0 V = v(pc0) * (1 - pwl(floor(time*fpc + 0.25), 0,0, 1,0, 2,1, 3,1, 4,0, 5,1, 6,1, 7,0, 8,0, 9,0, 10,0))

* B operand of the second slice, on PC1 and switched at the PC1 troughs
Bb2 b2 0 V = v(pc1) * pwl(floor(time*fpc), 0,1, 1,0, 2,0, 3,1, 4,1, 5,0, 6,1, 7,0, 8,1, 9,1, 10,0)
Bb2n b2n 0 V = v(pc1) * (1 - pwl(floor(time*fpc), 0,1, 1,0, 2,0, 3,1, 4,1, 5,0, 6,1, 7,0, 8,1, 9,1, 10,0))

* slice under test and its load
X1 a1 a1n b1 b1n y1 y1n pc1 0 0 js_pfal_xor2
X2 y1 y1n b2 b2n y2 y2n pc2 0 0 js_pfal_xor2

* wiring estimate on the outputs of the slice under test, none by default
Cy1 y1 0 {cwire}
Cy1n y1n 0 {cwire}

.control
set num_threads=1
let period = 1 / fpc
let tstop = 10.25 * period
let tmax = period / 1000
tran $&tmax $&tstop 0 $&tmax

* net energy from PC1 over the whole cycles 2 to 9
let ppc1 = -v(pc1) * i(vpc1)
let tfrom = 2 * period
let tto = 10 * period
meas tran epc1 integ ppc1 from=$&tfrom to=$&tto
let energy_fj = epc1 / 8 * 1e15

* lowest true rail at the PC1 crest and highest false rail over the hold quarter, cycles 1 to 9
let true_min = 1e3
let false_max = -1e3
let k = 1
while k < 10
  let tcrest = (k + 0.5) * period
  let thold0 = (k + 0.375) * period
  let thold1 = (k + 0.625) * period
  * a failed measurement leaves these values, which no real rail reaches
  let vtrue = -1e3
  let vfalse = 1e3
  if k - 2 * floor(k / 2) = 1
    meas tran vtrue find v(y1) at=$&tcrest
    meas tran vfalse max v(y1n) from=$&thold0 to=$&thold1
  else
    meas tran vtrue find v(y1n) at=$&tcrest
    meas tran vfalse max v(y1) from=$&thold0 to=$&thold1
  end
  if vtrue < true_min
    let true_min = vtrue
  end
  if vfalse > false_max
    let false_max = vfalse
  end
  let k = k + 1
end

echo "sizing: energy_fJ=$&energy_fj true_min_V=$&true_min false_max_V=$&false_max vpc_V=$&vpc"
.endc

.end
