* coupled_pair: lumped transformer or balun, four half-windings
*
* Q and k are given for whole windings at their terminals, with the coupling
* between the two halves of a winding (h) folded in. The half-winding values
* are derived from them, so changing h moves neither the winding Q nor k.
* Each primary half couples equally to both secondary halves, so a
* common-mode current into a center tap links no flux to the other side.
* The series resistance is fixed, so Q scales with frequency below f0.
.subckt coupled_pair p1 pct p2 s1 sct s2 lpri=100p lsec=100p k=0.7 q=12 f0=60g h=0.3
.param lpri_half={lpri/(2*(1+h))}
.param lsec_half={lsec/(2*(1+h))}
.param rpri_half={3.14159265*f0*lpri/q}
.param rsec_half={3.14159265*f0*lsec/q}

* primary halves
Lp1 p1 np1 {lpri_half}
Rp1 np1 pct {rpri_half}
Lp2 pct np2 {lpri_half}
Rp2 np2 p2 {rpri_half}

* secondary halves
Ls1 s1 ns1 {lsec_half}
Rs1 ns1 sct {rsec_half}
Ls2 sct ns2 {lsec_half}
Rs2 ns2 s2 {rsec_half}

* coupling within each winding
Kpp Lp1 Lp2 {h}
Kss Ls1 Ls2 {h}

* primary to secondary
Kp1s1 Lp1 Ls1 {k*(1+h)/2}
Kp1s2 Lp1 Ls2 {k*(1+h)/2}
Kp2s1 Lp2 Ls1 {k*(1+h)/2}
Kp2s2 Lp2 Ls2 {k*(1+h)/2}
.ends coupled_pair
