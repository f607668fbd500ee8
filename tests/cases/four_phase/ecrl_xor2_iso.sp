* four_phase ecrl_xor2_iso: energy per cycle of js_ecrl_xor2_iso on PC1 with its operands, load and wells varied
.lib cornerMOSlv.lib mos_tt
.lib cornerDIO.lib dio_tt
.temp 27
.include ../../../build/extracted/js_ecrl_xor2_iso.spice

.param vdd=1.2 vbn=0 freq=13.56e6
* shape 0 gives the ideal A a sinusoid, 1 a trapezoid with the same quarters; shift delays it (periods)
.param shape=0 shift=0

* well junctions of signoff/jouleslice.toml
.subckt slice A A_N B B_N Y Y_N PC VBN VSS
X1 A A_N B B_N Y Y_N PC VBN VSS js_ecrl_xor2_iso
Rwell1_pc PC well1_n 1488.4
Xwell1 well1_p well1_n VSS isolbox aw=23.9008p pw=20.62u ab=56.093p pb=31.56u
Rwell1_vbn VBN well1_p 2126.6
.ends

* the same junctions with the NMOS bodies on the PWell node, behind the PWell resistance
.subckt slice_pwell_body A A_N B B_N Y Y_N PC VBN VSS
X1 A A_N B B_N Y Y_N PC well1_p VSS js_ecrl_xor2_iso
Rwell1_pc PC well1_n 1488.4
Xwell1 well1_p well1_n VSS isolbox aw=23.9008p pw=20.62u ab=56.093p pb=31.56u
Rwell1_vbn VBN well1_p 2126.6
.ends

* Power-clock
* PC(k) has its troughs at (c + k/4) periods. Each middle slice has a PC1 source of its own, whose
* current is that slice's alone; pc1 drives only operand sources.
VPC0 pc0 0 SIN({vdd/2} {vdd/2} {freq} 0 0 270)
VPC1 pc1 0 SIN({vdd/2} {vdd/2} {freq} 0 0 180)
VPC2 pc2 0 SIN({vdd/2} {vdd/2} {freq} 0 0 90)
VPC3 pc3 0 SIN({vdd/2} {vdd/2} {freq} 0 0 0)
VPC1p pc1p 0 SIN({vdd/2} {vdd/2} {freq} 0 0 180)
VPC1a pc1a 0 SIN({vdd/2} {vdd/2} {freq} 0 0 180)
VPC1l pc1l 0 SIN({vdd/2} {vdd/2} {freq} 0 0 180)
VPC1r pc1r 0 SIN({vdd/2} {vdd/2} {freq} 0 0 180)
VPC1q pc1q 0 SIN({vdd/2} {vdd/2} {freq} 0 0 180)
VPC1z pc1z 0 SIN({vdd/2} {vdd/2} {freq} 0 0 180)
VPC1s pc1s 0 SIN({vdd/2} {vdd/2} {freq} 0 0 180)
VPC1pb pc1pb 0 SIN({vdd/2} {vdd/2} {freq} 0 0 180)
VPC1pw pc1pw 0 SIN({vdd/2} {vdd/2} {freq} 0 0 180)
Vvbn vbn 0 {vbn}
Vsupply supply 0 {vdd}

* Data
* In cycle c the middle slice takes A = 1 0 0 0 0 1 0 1 0 0 1 0 1 1 1 1 1 and
* B = 1 0 0 1 0 0 0 1 1 1 0 1 1 0 0 1 1. The other slices take B = c mod 2, and the driver on PC0 takes
* A = 1 1 0 1 0 0 0 0 0 1 1 1 1 0 1 0 1, so that its output is the middle slice's A. A second driver
* takes A = 1 1 0 0 0 1 0 0 1 0 0 0 1 1 0 0 1, so that its output is the middle slice's B.
* An operand rail follows the PC of the phase before its slice's own, and its bit changes at that PC's
* trough, as a slice output would.
Benv env 0 V = {shape} > 0.5 ? {vdd}*pwl(time*{freq}-{shift}-floor(time*{freq}-{shift}), 0, 0, 0.125, 0, 0.375, 1, 0.625, 1, 0.875, 0, 1, 0) : {vdd}/2*(1-cos(2*pi*(time*{freq}-{shift})))
Ba1 a1 0 V = v(env)*pwl(time*{freq}-{shift}, 0, 1, 0.99, 1, 1.01, 0, 4.99, 0, 5.01, 1, 5.99, 1, 6.01, 0, 6.99, 0, 7.01, 1, 7.99, 1, 8.01, 0, 9.99, 0, 10.01, 1, 10.99, 1, 11.01, 0, 11.99, 0, 12.01, 1, 18, 1)
Ba1_n a1_n 0 V = v(env)-v(a1)
Bb1 b1 0 V = v(pc0)*pwl(time*{freq}, 0, 1, 0.99, 1, 1.01, 0, 2.99, 0, 3.01, 1, 3.99, 1, 4.01, 0, 6.99, 0, 7.01, 1, 9.99, 1, 10.01, 0, 10.99, 0, 11.01, 1, 12.99, 1, 13.01, 0, 14.99, 0, 15.01, 1, 18, 1)
Bb1_n b1_n 0 V = v(pc0)-v(b1)
Ba0 a0 0 V = v(pc3)*pwl(time*{freq}+0.25, 0, 1, 1.99, 1, 2.01, 0, 2.99, 0, 3.01, 1, 3.99, 1, 4.01, 0, 8.99, 0, 9.01, 1, 12.99, 1, 13.01, 0, 13.99, 0, 14.01, 1, 14.99, 1, 15.01, 0, 15.99, 0, 16.01, 1, 18, 1)
Ba0_n a0_n 0 V = v(pc3)-v(a0)
Bc0 c0 0 V = v(pc3)*pwl(time*{freq}+0.25, 0, 1, 1.99, 1, 2.01, 0, 4.99, 0, 5.01, 1, 5.99, 1, 6.01, 0, 7.99, 0, 8.01, 1, 8.99, 1, 9.01, 0, 11.99, 0, 12.01, 1, 13.99, 1, 14.01, 0, 15.99, 0, 16.01, 1, 18, 1)
Bc0_n c0_n 0 V = v(pc3)-v(c0)
* c mod 2 from the PC of phase k, whose cycle c starts at (c + k/4 - 1/4) periods
Bb0 b0 0 V = v(pc3)*pwl(time*{freq}+0.25-2*floor((time*{freq}+0.25)/2), 0, 0.5, 0.01, 0, 0.99, 0, 1.01, 1, 1.99, 1, 2, 0.5)
Bb0_n b0_n 0 V = v(pc3)-v(b0)
Bb2 b2 0 V = v(pc1)*pwl(time*{freq}-0.25-2*floor((time*{freq}-0.25)/2), 0, 0.5, 0.01, 0, 0.99, 0, 1.01, 1, 1.99, 1, 2, 0.5)
Bb2_n b2_n 0 V = v(pc1)-v(b2)
Bb3 b3 0 V = v(pc2)*pwl(time*{freq}-0.5-2*floor((time*{freq}-0.5)/2), 0, 0.5, 0.01, 0, 0.99, 0, 1.01, 1, 1.99, 1, 2, 0.5)
Bb3_n b3_n 0 V = v(pc2)-v(b3)

* p: driven by a slice on PC0 and loaded by a slice on PC2, as in the pipe bench
X0p a0 a0_n b0 b0_n y0p y0p_n pc0 vbn 0 slice
X1p y0p y0p_n b1 b1_n y1p yn1p pc1p vbn 0 slice
X2p y1p yn1p b2 b2_n y2p y2p_n pc2 vbn 0 slice
X3p y2p y2p_n b3 b3_n y3p y3p_n pc3 vbn 0 slice

* a: A from the ideal source, loaded as p
X1a a1 a1_n b1 b1_n y1a yn1a pc1a vbn 0 slice
X2a y1a yn1a b2 b2_n y2a y2a_n pc2 vbn 0 slice
X3a y2a y2a_n b3 b3_n y3a y3a_n pc3 vbn 0 slice

* l: driven as p, no load
X0l a0 a0_n b0 b0_n y0l y0l_n pc0 vbn 0 slice
X1l y0l y0l_n b1 b1_n y1l yn1l pc1l vbn 0 slice

* r: A from the ideal source, no load
X1r a1 a1_n b1 b1_n y1r yn1r pc1r vbn 0 slice

* q: as p with the load slice's B at 0 in every cycle, B_N on PC1
X0q a0 a0_n b0 b0_n y0q y0q_n pc0 vbn 0 slice
X1q y0q y0q_n b1 b1_n y1q yn1q pc1q vbn 0 slice
X2q y1q yn1q 0 pc1 y2q y2q_n pc2 vbn 0 slice
X3q y2q y2q_n b3 b3_n y3q y3q_n pc3 vbn 0 slice

* s: as p with B from a second driver on PC0
X0s a0 a0_n b0 b0_n y0s y0s_n pc0 vbn 0 slice
X4s c0 c0_n b0 b0_n x0s x0s_n pc0 vbn 0 slice
X1s y0s y0s_n x0s x0s_n y1s yn1s pc1s vbn 0 slice
X2s y1s yn1s b2 b2_n y2s y2s_n pc2 vbn 0 slice
X3s y2s y2s_n b3 b3_n y3s y3s_n pc3 vbn 0 slice

* z: as p with the load slice's B held at 0 by DC levels (B at 0 V, B_N at vdd)
X0z a0 a0_n b0 b0_n y0z y0z_n pc0 vbn 0 slice
X1z y0z y0z_n b1 b1_n y1z yn1z pc1z vbn 0 slice
X2z y1z yn1z 0 supply y2z y2z_n pc2 vbn 0 slice
X3z y2z y2z_n b3 b3_n y3z y3z_n pc3 vbn 0 slice

* pb: as p with the middle slice bare, without its well junctions
X0pb a0 a0_n b0 b0_n y0pb y0pb_n pc0 vbn 0 slice
X1pb y0pb y0pb_n b1 b1_n y1pb yn1pb pc1pb vbn 0 js_ecrl_xor2_iso
X2pb y1pb yn1pb b2 b2_n y2pb y2pb_n pc2 vbn 0 slice
X3pb y2pb y2pb_n b3 b3_n y3pb y3pb_n pc3 vbn 0 slice

* pw: as p with the middle slice's NMOS bodies on its PWell node
X0pw a0 a0_n b0 b0_n y0pw y0pw_n pc0 vbn 0 slice
X1pw y0pw y0pw_n b1 b1_n y1pw yn1pw pc1pw vbn 0 slice_pwell_body
X2pw y1pw yn1pw b2 b2_n y2pw y2pw_n pc2 vbn 0 slice
X3pw y2pw y2pw_n b3 b3_n y3pw y3pw_n pc3 vbn 0 slice

* Judged output
* Y of the middle slice must be high in cycles 3, 5, 8 to 11, 13 and 14. From 0.70 to 0.80 of each
* period, around the PC1 crest, a copy's margin is its true rail less its false rail, elsewhere vdd.
Bwant want 0 V = 2*pwl(time*{freq}, 0, 0, 3.2, 0, 3.3, 1, 4.2, 1, 4.3, 0, 5.2, 0, 5.3, 1, 6.2, 1, 6.3, 0, 8.2, 0, 8.3, 1, 12.2, 1, 12.3, 0, 13.2, 0, 13.3, 1, 15.2, 1, 15.3, 0, 18, 0)-1
Bnear near 0 V = pwl(time*{freq}-floor(time*{freq}), 0, 0, 0.6999, 0, 0.7, 1, 0.8, 1, 0.8001, 0, 1, 0)

* Energy per cycle as the pipe bench takes it, from the PC1 trough at 1.25 periods to the one at 17.25
* Point 0 gives the ideal A a sinusoid, 1 a trapezoid, 2 and 3 a sinusoid a sixteenth and an eighth of a
* period late. Only the copies a and r take it.
.control
set num_threads=1
set noaskquit
foreach point 0 1 2 3
  if $point = 1
    alterparam shape=1
  end
  if $point = 2
    alterparam shape=0
    alterparam shift=0.0625
  end
  if $point = 3
    alterparam shift=0.125
  end
  reset
  tran 1.8437e-10 1.27212e-06 0 1.8437e-10
  echo point $point
  foreach copy p a l r q s z pb pw
    let power = -v(pc1$copy)*i(VPC1$copy)
    let margin = v(near)*v(want)*(v(y1$copy)-v(yn1$copy))+(1-v(near))*1.2
    meas tran work integ power from=9.21829e-08 to=1.27212e-06
    meas tran low min margin from=9.21829e-08 to=1.27212e-06
    let energy_fj = work/16*1e15
    echo copy $copy energy_fj $&energy_fj margin_v $&low
  end
end
.endc
.end
