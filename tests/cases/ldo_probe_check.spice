* Self-check of the loop-gain probe (Tian double injection) on an ideal two-pole
* loop whose loop gain impar.ldo_hand computes by hand:
*   T(s) = gm1*R1 * gm2*(R2||RB) / ((1 + s R1 C1) (1 + s (R2||RB) C2))
* The probe sits between a (driver side) and b (load side) exactly as in ldo_ac.spice;
* RB loads the break point so that neither side is ideal (the case the method is for).
* Ideal elements are allowed here: this deck tests the probe, not the LDO.
.param gm1={GM1} r1={R1} c1={C1} gm2={GM2} r2={R2} rb={RB} c2={C2}
G1 c 0 b 0 {gm1}
R1 c 0 {r1}
C1 c 0 {c1}
G2 a 0 0 c {gm2}
R2 a 0 {r2}
C2 a 0 {c2}
RB b 0 {rb}
Vi b a dc 0 ac 0
Ii 0 b dc 0 ac 0
.control
{PROBE}
.endc
.end
