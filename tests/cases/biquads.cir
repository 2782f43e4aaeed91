Synthetic biquads for the roubiq_meas tests: series RLC low-pass sections
* Each section is V -> R -> L -> C to ground, read at C: H = 1/(LC s^2 + RC s + 1),
* so f0 = 1/(2 pi sqrt(LC)) and Q = sqrt(L/C)/R exactly. The first (0.96 MHz, Q 0.707)
* is also read behind a buffered real pole at 30 MHz (lpp), and behind that pole and a
* 4 ns delay (lpd: a matched lossless line), as the cells' stage delays bend LPOUT. The
* test file names the known values; this deck sets them.
.param c=1n twopi=6.283185307179586
.param f1=0.96e6 q1=0.707 f2=1.5e6 q2=2.0
.param l1={1/((twopi*f1)**2*c)} r1={sqrt(l1/c)/q1}
.param l2={1/((twopi*f2)**2*c)} r2={sqrt(l2/c)/q2}
.param rp=1k cp={1/(twopi*30e6*rp)}
V1 in 0 DC 0 AC 1
R1 in a1 {r1}
L1 a1 lp1 {l1}
C1 lp1 0 {c}
E1 e1 0 lp1 0 1
Rp e1 lpp {rp}
Cp lpp 0 {cp}
E2 e2 0 lpp 0 1
Rs e2 tl 50
T1 tl 0 tlo 0 Z0=50 TD=4n
Rt tlo 0 50
E3 lpd 0 tlo 0 2
R2 in a2 {r2}
L2 a2 lp2 {l2}
C2 lp2 0 {c}
.control
set num_threads=1
ac dec 40 1k 100Meg
set filetype=ascii
write biquads_ascii.raw v(lp1) v(lpp) v(lp2) v(lpd)
set filetype=binary
write biquads_binary.raw v(lp1) v(lpp) v(lp2) v(lpd)
.endc
.end
