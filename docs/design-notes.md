# ROUBIQ design notes

Each design failure met, in a few lines: what failed (bench, corner, figure), the cause,
the fix, and the run that showed the fix. Runs named "cell run" are the designers'
own decks of the first cut (written in build/runs/CELL/, which is not committed; the
figures are those the decks printed then); runs
named "signoff sim BENCH" are `signoff sim signoff/roubiq.toml BENCH --corner tt`; runs
named "CI" are the sign-off run of .ci/run.

## First cut at typical

### wake_seq
- READY random at power-up. The own bench (rtl/run_tb.sh), 5 of 8 seeds: READY high
  at 0.5 ns with por high from time zero. Cause: a level that is high from the first
  instant gives an `always_ff @(posedge clr)` no edge, so the flops keep their random
  power-up state until the first clock edge. Fix: READY is the flop gated by
  ~(por | pd), so it is low for as long as either is high; the flops also clear at
  the first edge. Run: rtl/run_tb.sh, seq_failures = 0 over 8 seeds.
- Review case (second review, case 1): with only pd as a clear, a supply ramp with PD
  low left the flops in their power-up state. Fix: the input por (the
  microcontroller's power-on reset), which acts as pd. The d_cosim wrapper's input
  vector is {por, pd, clk}.

### pd_logic
- No model: nfet_01v8 W=0.42 L=25 ("could not find a valid modelname"): L=20 is the
  longest bin. Fix: two L=20 devices in series for the 0.5 us delay.
- nfet_01v8 W=0.42 L=20 fails the ss model check ("Pclm is not positive", fatal).
  Fix: W=0.5. Run: pd_logic deck at tt, ss, ff: CLAMP falls 0.47, 0.54, 0.42 us
  after BIAS_OK rises.

### Measurement
- ac fit: a biquad times one real pole fitted from 1 kHz to 100 MHz fell into a wrong
  minimum (f0 4.6 MHz, Q 0.22) on a response with more than one pole above 10 MHz
  (a behavioural stand-in of the cells used to test the benches, never committed).
  Cause: poles above the output pole that the model has no term for. Fix: fit to
  10 MHz (ten times f0; the 40 MHz output pole already shows there), and refuse a
  fit whose rms error is over 2 %.
- ngspice writes a vector made by `let NAME = i(...)` as i(NAME) (or v(NAME)): the
  post scripts found no NAME. Fix: the raw reader's plot lookup takes NAME, v(NAME)
  or i(NAME).

### cgm_bias (cell run: build/runs/cgm_bias/, first cut)
1. PMOS drain and source swapped in the first sheet (nfet pin offsets on pfets). Fix:
   pfet drain at (20,30).
2. pfet_01v8 W=0.42 L=20 fails the ss -40 C model check (Pclm not positive). Fix:
   pfet_01v8_lvt.
3. Supply sensitivity 0.375 % then 0.47 % (1.62 to 1.98 V): PMOS output conductance
   near Vdsat, 18 %/V DIBL of the lvt L=1 M2, an uncascoded VCN copy. Fix: mirror
   L=4, M4 W=32 L=4, a cascoded VCN copy: 0.142 %.
4. Cascodes MP4 and MP6 out of saturation at ss 125 C (-22 and -84 mV): the VCP and
   VCN diodes had the wrong temperature coefficient. Fix: VCP from a triode-plus-diode
   pair, wide cascodes, MN7 resized. A plain MP2 diode was tried and rejected (kappa
   0.914 at tt, 0.843 at ss cold).
5. Core stuck off after PD release: the injector pulled only PG while VCP stayed at
   VDD. Fix: a second injector on VCP.
6. Start-up fooled during the 1 us ramp: MP3's drain junction coupled NG to 0.37 V.
   Fix: a PMOS copy into a low-impedance NMOS diode, mirrored, fail-safe polarity
   (SU high = inject).
7. 0.35 to 0.6 us dead time after release: slow long-L reference. Fix: SU preset in
   power-down, the reference gated by PD.
8. Slow regrowth after the start-up let go: M4's gate on VCN charged by 1.7 uA. Fix:
   the VCN injector MN7I: settling 2.1 us to 1.25 us.
9. BIAS_OK glitched high from VDD 0.6 to 1.3 V in the 1 us ramp: CMP coupled to
   0.69 V. Fix: MN19B held by SU and a 0.2 pF MIM on CMP.
10. Injection overshoot of ten times I_core: strong injector. Fix: W=0.42 L=2
    injectors and the new sensing.

### out_stage (cell run: build/runs/out_stage/, first cut)
1. P-mirror gain 5 % high: L=0.35 cascodes shifted Vsg with Vds. Fix: L=1 cascodes.
2. An NMOS W=2 copy of the W=4 reference gave 3.17 uA for 3.5 uA. Fix: every ratio
   made of identical units.
3. Offset -22 mV: the uncascoded output sink at Vds 0.9 V against the diode's 0.58 V.
   Fix: a local NMOS reference; reference, Y load and output sinks cascoded alike.
4. Input impedance 1.3 kOhm: M1 at L=0.5 had gm/gds about 20. Fix: L=1 (0.44 kOhm),
   and 0.2 pF on M1's gate against the 2 dB of peaking that came with it.
5. Headroom at ss: a single-diode PMOS cascode bias left 0.15 V at -40 C and pushed
   MP3C out of saturation at 125 C. Fix: a triode-topped bias stack with a cascode
   replica, cascodes twice as wide.
6. THD -56 dBc (HD2): Y swings 110 mV and the Y load's output conductance leaked 1.1 %
   of i_in into M1. Fix: cascoded NMOS units with a low-voltage cascode bias:
   -66 dBc.
7. No start-up after PD release although the operating point was right: MN1's
   cascode gate came from vgp, which MN1 itself makes. Only the transient showed it.
   Fix: MN1 without cascode.

### zc_cfta (cell run: build/runs/zc_cfta/, first cut)
1. The first cell bench drove three copies of the cell from one source, so the
   copies loaded each other and the figures were wrong. Fix: one source per copy.
2. Current gain alpha 0.87: a plain diode in the follower's mirror, at a Vds far from
   the copies'. Fix: wide-swing cascodes on the diode and on every copy (MLD, MPZK,
   MPCK, MNIK, MKI): alpha 1.006 (signoff sim cell, tt).
3. Plus and minus outputs unequal: mirror ratios made of devices of different
   geometry. Fix: every ratio built of one unit per polarity (nb, pf, pk, nf, nk),
   counted.
4. Power-down current 17 uA through MC, whose gate GC was left to the loop amplifier
   with every bias off. Fix: MS8 shorts GC to F in power-down (MC at Vsg = 0).
5. CLAMP resistance 10 kOhm at mid-rail with standard-Vt switches. Fix: an lvt
   transmission gate MK1/MK2, 1.76 kOhm.
6. Current-follower loop phase margin 10 deg: no dominant pole in the loop. Fix: a
   5 x 5 um MIM CC on GC: 67 deg in the cell run (82 deg least in the full circuit,
   signoff sim cfstab, tt).
7. MC's n-well at VDD gave it a body effect of about 0.9 V (F sits at REF). Fix: MC
   in an n-well of its own, tied to F.
8. The I_B reference MB1 at a Vds unlike the tails', so its copy into the tails was
   off by the output conductance. Fix: MB2, a replica of the pair at I_B, holds MB1 at
   the tails' Vds.

### Sizing at typical (finding R1, finding R3)
- kappa = gm*R_B of cgm_bias from its DC run: 0.935 at tt (0.920 to 0.959 over the
  five corners; cell run build/runs/cgm_bias/). The ZC-CFTA's Gm*R_B from the cell
  bench is 0.436 (signoff sim cell, tt): R_S's degeneration sets Gm, R_B its scale.
- First sizing (R W=1 L=61, unit MIMs 30 x 30 um; C2 = 3 units, C1 = 6 units):
  signoff sim ac gave lp_f0 0.7486 MHz at slow_hot and 1.3922 MHz at fast_cold (fit
  with a fixed low-pass numerator, since replaced; see Measurement).
- R L=63, 31 um units: 0.6885 MHz at slow_hot and 1.2823 MHz at fast_cold (signoff sim
  ac, free-numerator fit): a spread of 1.862 against the window's 1.857 (1.30/0.70),
  so no single centre holds both corners. The spread comes from res_high_po and MIM
  corners against a Gm that follows R_B only through kappa, plus the excess phase
  that differs between corners (below).
- R L=64 (alpha*Gm*R = 0.999 with the first ZC-CFTA) and 30.73 um units put slow_hot
  just inside: 0.7011 MHz at slow_hot, 0.9479 MHz (Q 0.707) at tt, 1.3062 MHz at
  fast_cold, 0.5 % over its limit (signoff sim ac; second sign-off run).
- The excess phase of each filter loop (second review, case 2) was 0.028 rad at tt in
  the cell bench (Gm bandwidth 161 MHz, alpha bandwidth 212 MHz) against the budget's
  0.02 rad, 0.024 to 0.047 rad over the corners (first sign-off run); analytic read
  every output's f0 2.6 to 2.7 % above equations (6a-c) with Q within 0.5 % at tt, as
  the review foresaw: excess phase moves f0, not Q. The second ZC-CFTA (below) brought
  it to 0.011 to 0.017 rad, and f0 at tt fell 1.6 %, to 0.9324 MHz; the spread from
  slow_hot to fast_cold fell to 1.793 (0.7035 and 1.2612 MHz with 30.73 um units).
- Final first-cut sizing: 30.54 um units (1.25 % less capacitance) centre the two
  corners' geometric mean in the window: 0.7123 MHz at slow_hot, 0.9441 MHz (Q 0.711)
  at tt, 1.2771 MHz at fast_cold (signoff sim ac; third sign-off run: every corner
  inside 0.70 to 1.30 MHz).

### zc_cfta, second round (cell run: build/runs/zc_cfta2/, not committed)
Budgets: loop excess phase at most 0.02 rad at every corner (second review, case 2);
Gm within 0.2 % from VDD 1.62 to 1.98 V at tt (R11). Causes were found by adding
10 fF at each node and weighting the phase change by the node's capacitance, and by
splitting the Gm change into pair current, p leg and n leg:
1. Alpha lag mostly at the PI node (a 3-unit pmos diode at I_F/2 driving 15 units);
   Gm lag at DA, DB and the side-B path (a 2-unit NB diode at I_B/2 driving 14 units).
   Fix: NB/NA branches and the PI leg at full current (4 and 6 units).
2. fast_hot worst (0.047 rad): the lvt pmos units' |Vth| falls to about 0.05 V at
   ff, 125 C, so the diode-side cascodes sat in triode (Vds 0.05 V against Vdsat
   0.27 V) and alpha fell to 0.980. Fix: standard-Vt pmos units 0.84/0.3 and
   standard-Vt cascodes (p 2/0.5, n 2/0.5).
3. Gm against VDD, pair: body at VSS while the source follows REF (+0.18 V): pair gm
   +1.1 % at constant current. An ideal pair cascode took the figure only from 1.52 to
   1.46 %. Fix: M1A, M1B and their replica MB2 with the body tied to their own source
   (isolated p-wells in the layout, whose well capacitance the schematic lacks).
4. Gm against VDD, mirrors: lvt cascodes with gm/gds about 20 let the units' Vsd move
   6 to 11 mV with REF, worst in MPBN, whose NB path is VSS-referenced. Fix: the
   standard-Vt cascodes of item 2, second cascodes MXBN and MXAN (gate VCP), VCP from a
   pfet_01v8_hvt 0.84/2.5 diode in moderate inversion sunk by a 10/8 unit.
5. Tails drifting from their reference once the pair's body was tied. Fix: tails,
   references and sinks 10/8 instead of 10/2; R_S L=60 to 67 to bring Gm back to
   46.87 uA/V.
6. Attempt 1 (all of the above, MNCN nfet_01v8 W=0.42 L=20): no operating point at
   slow_hot with VDD 1.98 V (singular matrix at MNCN's source). Fix, attempt 2: MNCN
   W=0.5 L=20.
Attempt 2, cell bench: loop excess 0.01712 rad at tt, 0.01074 to 0.01712 over the five
corners; gm_vdd 0.118 % at tt (0.37 % at fast_cold and -0.18 % at slow_hot, not a
row); alpha 1.0001, r_z 34.8 MOhm; cfstab 83.4 deg at tt and 82.1 deg at fast_hot;
i_active 473.2 uA, thd -63.3 dBc at tt (signoff sim of each bench). Left open: the F
input is 2.4 kOhm at 10 MHz at tt (budget under 1 kOhm), as before; MB2 sits at the
edge of saturation at fast_hot (-10 mV).

### Mismatch (not fixed in the first cut)
- lp_q_mismatch has no figure: 9 of 50 samples at tt give no fit (the free-numerator fit
  misses LPOUT by 2.4 to 29.5 % rms) and 12 of the 41 that fit lie outside 0.60 to 0.81
  (Q 0.5999 to 0.916; third sign-off run and the final .ci/run alike). Cause, read at
  the operating points of 14 samples (second sign-off run's sampling, a scratch copy of
  the ac deck printing node voltages): DC offset currents of several uA into Z1 flow
  through R (21 kOhm) and put up to 144 mV on X1's OTA input, near the end of its
  linear range; Z2, Z3 and LPOUT move by up to 170 mV and the supply current from 338
  to 516 uA. Fix: not made in the first cut; taken up in "Corners, mismatch and the drawn core" below.

### Measurement, second round
- The ac fit with a fixed low-pass numerator and one real pole put that pole at about
  10 MHz (the output pole is near 40 MHz) and missed the LPOUT response by 0.8 % rms at
  tt; in the mismatch run, 10 of 50 samples missed by more than the 2 % guard and gave
  no figure (first sign-off run, lp_q_mismatch). Cause: the cells' stage delays bend
  the phase like a pair of right-half-plane zeros; a fixed numerator can only absorb
  them by moving the poles, and reads f0 about 1.6 % high. Fix: the free-numerator
  form (roubiq_meas kind "any", with the pole), which fits to 0.02 % rms and gives the
  same poles, to 0.1 %, on all five outputs of the core (signoff sim analytic, tt). A
  pytest case (a biquad behind a 30 MHz pole and a 4 ns delay) shows the bias and its
  removal.
- analytic printed f0_err 83.8 % and q_err 100 % at tt (first sign-off run): the
  all-pass fit with fixed numerators to 20 MHz fell to Q = 0, and the HP, BP and BS fits
  missed their responses by 6 to 15 % rms with no guard. Fix: every output fitted in
  the free-numerator form to 5 MHz, and no figure from a fit over 2 % rms: f0_err
  2.69 %, q_err 0.46 % at tt (signoff sim analytic, tt).

### Benches
- R9 tolerance comparison, wake at tt: settle_us 2.5978 us at reltol 1e-5, vntol 1e-8
  (the bench's), and 2.5978 us at reltol 1e-6, vntol 1e-9 (a scratch copy of the deck;
  the same copy with chgtol 1e-18 and abstol 1e-14 stopped at PD's release with
  'timestep too small'). BIAS_OK, CLAMP and READY times agree to 0.1 ns.
- The wake bench took 82 to 96 s at tt with ngspice's default Sparse solver and a
  10 MHz analog clock, over the 60 s goal for one bench at one corner. The clock became
  a d_osc digital source (130 s to 96 s), and `.options klu` brought it to 44 s with
  the same figures to the last printed digit (signoff sim wake, tt, scratch copy with
  klu against the bench as it was).
- With the second ZC-CFTA the wake bench took 57.8 s at tt; saving only the vectors the
  figures need (`save`, in wake, supply and thd) gave, with the same figures: wake
  51.5 s at tt, 44.8 s slow_cold, 58.9 s fast_hot, 52.6 s slow_hot, 57.1 s fast_cold;
  thd 29.3 s and supply 34.0 s at tt (`time signoff sim ... BENCH --corner C`, one at
  a time). fast_hot is within 2 % of the 60 s goal.
- The two planted faults end their rows with no figure, as the specification demands
  of a dead bias and of a macro held off (bias_startup: "a bias that stays off prints
  no figure"; wake: the reference step is zero), and signoff counts such an error as
  no catch (first sign-off run: "no item of spec:bias_startup went from pass to
  fail"). They stay pending with a 'tool:' reason; tests/faults/standin.sh applies each
  patch to a copy and runs its bench at tt (make faults, in make test).
- Run time: the whole sign-off run (`signoff run signoff/roubiq.toml`, 8 cores, the
  schematic, 5 corners, 50 mismatch samples of ac, two faults) took 4 min 16 s, 4 min
  9 s and 6 min 37 s for the first, second and third runs of the first cut (`time`, this
  machine; the third with the second ZC-CFTA); the longest bench at one corner
  is wake (above).

## Corners, mismatch and the drawn core

Runs named "signoff sim BENCH, CORNERS" are `signoff sim signoff/roubiq.toml BENCH
--corner CORNERS --samples 0` on this machine while other runs shared its 8 cores
(times are wall-clock under that load).

### Review repairs (S2, S3, S5, S9)
- Dead circuits printed no figure (S2): the bias and wake benches stopped with no
  value when the bias stayed off or the macro was held off, and signoff counts a row
  with no value as an error, not a catch, so both planted faults stood as 'tool:' rows
  with a stand-in script. Cause: the first cut's measuring rule (print nothing) was
  wrong, not signoff. Fix: bias_post.py and wake_post.py print, for a circuit that
  never settles, the time from the event to the end of the run (129 us for the
  bias's PD release, 30 us for wake), which fails the row, with a log line saying it
  is a bound; wake.sp no longer quits on a zero reference step. The stand-in script
  and `make faults` are gone; no_startup and pd_held_inside are ordinary [[fault]]
  entries. A READY that never rises still ends the wake run with an error, since no
  bound of it can fail ready_after_settle.
- Real bench sources (S3, V3): VIN now comes from 100 Ohm (rsrc in
  benches/fixture.spice) and REF is VDD/2 behind 10 Ohm with 100 pF, in every bench
  that feeds the macro or a cell; analytic's Q takes G = 1/(R + R_src). Q at tt moved
  from 0.70697 to 0.70351 when the source went from 0 to 100 Ohm, a ratio of 0.9951
  (-0.49 %; signoff sim ac, tt, `--at rsrc=0,100`, with wire loads).
- Estimated wire loads (S5, V2): wireload.py adds 0.8 fF a device terminal from every
  signal net to VSS at `make netlist` (xschem's plain netlist stays in
  build/netlist/plain/ for LVS). loop_excess then read 0.0250 rad at tt and 0.0199 to
  0.0250 over the five corners (signoff sim cell, five corners), against 0.02: it
  fails, as the review foresaw, until the mismatch redesign's phase lead.
- Supply ramps counted from their end (S9): the 100 us ramp printed 0.0. Fix: the
  ramp cases count from VDD reaching 1.62 V, read from the saved supply.
- The REF network made the wake bench slow: 7 min 9 s at tt (51 s before; signoff sim
  wake, tt). A copy without wire loads took 7 min 55 s and a copy with the ideal REF
  1 min 39 s, so the cause is the REF's 100 pF behind 10 Ohm under abstol 1e-13.
  abstol 1e-12 (ngspice's default) took it to 2 min 19 s with settle_us 2.5872 us
  against 2.5867 us at 1e-13 (abstol 1e-11: 1 min 59 s, 2.5805 us; gear integration:
  3 min 1 s). wake, thd and supply now use abstol 1e-12; thd and supply take 64 s at
  tt. The wake bench stays over the 60 s goal (pending).

### op bench (R5, R6)
- benches/op.py walks the macro's hierarchy from the netlist that signoff simulates,
  runs one operating point and prints each block's least Vds - Vdsat over the devices
  that carry current and should be saturated (diodes, pd_logic and a listed few that
  run out of saturation by design are left out), and counts gates that reach no
  drain, source, resistor or driven pin. First cut (signoff sim op, five corners):
  floating_gates 0; least headroom 113.8 mV at tt, 97.1 mV at slow_cold, -19.4 mV at
  slow_hot (out_stage MP3C), 36.1 mV at fast_cold (zc_cfta's n-side mirror units),
  -258.5 mV at fast_hot (out_stage MP3C; also MPBC -201 mV, cgm_bias MP4 -67 mV,
  zc_cfta MB2 -9.7 mV). The first listing counted the start-up's switches and the
  BIAS_OK comparator (-740 mV, MP18) and pd_logic's gates at 125 C leakage: they are
  switches by design and are left out by name.

### zc_cfta for mismatch (cell run: build/runs/zc_cfta/, not committed)
Hand budget (before any change), from the signal flow: each output gain is the mean of
a p copy of DA (or DB) and an n copy of NB (or NA) fed by MPBN (MPAN), so each copy's
small-signal error counts one half, and MPBN/MPAN is shared by all outputs of a sign;
alpha is two cascaded copies (D to MNI, n; PI to MFZ, p). With the weights of Q
(architecture, Mismatch) and gains at 2 %, alphas at 1.7 %: sqrt(14.3) = 3.8 % before
R (0.26 %) and the bias. Offsets: Z3 collects 2 sources, Z1 4 (times R), Z2 7, the LP
current 8; Z2 <= 20 mV needs sigma <= 0.355 uA a source. The first cut's copies: p
9.2 %, n (lvt) 9.4 %, MPR (one 0.25 um^2 unit) into MPF about 14 %, which put the Z
offset current at sigma 1.9 uA.
1. pfet 4/1 units with 21.8 kOhm degeneration: DA at 0.39 V at tt, the pair in triode
   (a long-L pfet's |Vth| is 1.05 V). Rejected.
2. pfet 12/0.3, nfet 8/1, no C_S: works, but the loop excess phase was 0.095 rad
   (degenerated nodes count 1 + gm*R times their capacitance). Rejected.
3. pfet 8/0.3, nfet 4/0.5, D mirror lvt 16/1, C_S 12 to 15 um across R_S: excess 0.004
   to 0.018 rad over the corners, per-output gain sigma 0.21 to 0.31 %, alpha 0.74 %,
   Z offset current 0.31 uA (lone-cell mismatch deck, 24 samples); MNIK and MLD out of
   saturation at the slow corners and fast_hot. Then one VCN, 0.1 V across the n-side
   degeneration, a wider PI, cascodes 24/0.5: alpha 0.999 at every corner.
4. With those cells in X1..X3 (signoff sim ac, tt, 50 samples): Q 0.696 to 0.758, all
   50 inside, sigma(ln Q) 2.29 %; Z offsets sigma 10.6, 14.1, 9.5 mV; but gm_vdd 3.3 %:
   the degenerated diodes left the pair 0.2 V of Vds at 1.62 V.
5. Final of this round (P3): p-side degeneration 10.7 kOhm (0.07 V), pfet 16/0.3,
   C_S 15.5 um, and three cells that build only their read outputs (zc_cfta_x1 XP1-3,
   _x2 XP1 and XN1, _x3 XP1, XN1, XN2; S4). signoff sim ac, tt, 50 samples: lp_q 0.6679
   to 0.7375, all 50 inside, mean 0.7065, sigma(ln Q) 2.72 %; Z1, Z2, Z3 offsets sigma
   9.2, 14.0, 7.6 mV; LPOUT offset sigma 20.1 mV; out_margin_ua least 0.16 uA; supply
   at the operating point mean 403 uA, sigma 24 uA (mostly the bias). Five corners
   (signoff sim cell): loop_excess 0.0069 (tt), -0.0011, 0.0108, -0.0137 (slow_hot),
   0.0163 (fast_cold) rad; gm_vdd 0.328 % at tt (the row's 0.2 % is missed: the
   degenerated DA/DB diodes leave the pair about 0.25 V of Vds at 1.62 V); cfstab 79.1
   to 82.8 deg; thd -63.3 dBc and i_active 422.2 uA at tt; op: the cells' least
   headroom 61 mV at slow_cold (MNRK), 96.6 mV at slow_hot.
6. The phase lead of C_S does not track the lag over the corners: excess -0.0137 rad at
   slow_hot (the lowest f0) and +0.0163 at fast_cold (the highest) pushed the two f0
   apart: 0.6848 and 1.2458 MHz, a spread of 1.819 (the first cut's was 1.793) against
   the window's 1.857 (signoff sim ac, schematic with wire loads).

### zc_cfta, second mismatch round (cell run: build/runs/zc_cfta/, not committed)
Sizes only, so that the layout followed by its table. Causes found first:
- The C_S lead does not spread f0: at each corner's own f0 it is nearly constant
  (R_S*C_S against R_B*C2); with C_S cut to 2 x 2 um the fast_cold/slow_hot f0 ratio was
  1.8277 against 1.8238. What spreads f0 is the mirrors' and follower's lag (gate and
  junction capacitance times R_deg + 1/gm), nearly fixed at a fixed frequency and so
  about 1.8 times larger at fast_cold's f0 than at slow_hot's.
- The IBIAS line: 26 gates of 10/8 (about 9 pF against 1/gm of MB1, a pole near
  1.6 MHz) took the tails' Cgd coupling from SA/SB (15 fF a unit at slow_hot, where
  Vds - Vdsat is 0.1 V, 1.7 fF at fast_cold) and the MNZ sinks turned it into a
  quadrature Z current: C_z 158 fF at slow_hot against 54 fF at fast_cold.
Attempts (cell bench at five corners; ac for the ratio): C_S 2 x 2 um (excess 0.064 to
0.083 rad, rejected); CC 8 x 8 and 3.5 x 3.5 um (no effect); MND/MNI 8/0.5 (alpha
mismatch about 2.3 % against 1.7 %, rejected); p mirrors W=8 (gm_vdd 0.584 %), W=24
(0.230 %), L=0.25 (0.179 %); RP L=25 (0.207 %); pair W=2 (Gm 40.7 uA/V, rejected);
IBIAS unit 5/4 (ratio 1.7973) and 2.5/2 (1.7939, but the single MNR unit added about
12 mV to the Z offsets, rejected); MNRK 1/1 (MNR 49 mV at slow_hot, rejected). Kept:
IBIAS units 5/4, p mirrors 16/0.25, p bias units 16/6 (VBP up about 0.09 V, MNRK at
slow_cold 60 to 105 mV): ratio 1.7963, gm_vdd 0.108 % at tt, the cells' least headroom
97.0 mV at slow_cold and 93.3 mV at slow_hot, lp_q 50 of 50 inside (0.671 to 0.732),
Z offsets sigma 11.9, 17.3, 10.3 mV (signoff sim, schematic with wire loads, the
stacked bias of its copy). The doubled p bias units later showed their cost: VBP slews
about 3 us after CLAMP at slow_cold (pending wake_budget).

### cgm_bias for mismatch (cell run: build/runs/cgm_bias/, not committed)
Hand budget (the core loop linearised at the first cut's operating point, gm1
100 uA/V, gm2 140 uA/V, R_B 9.31 kOhm, loop divisor 1.24): the core pair's offset
moves IB 1.65 % a mV; the PMOS mirror's ratio error 1.13 times; R_B -1.32 times; the
output copy one to one. First cut: 3.07 mV (5.1 %), 1.23 %, 0.52 %, 1.09 %: 5.4 % by
hand, 5.73 % measured (IB1, 50 samples).
1. Standard-Vt PMOS mirror: Vsg pulls PG down and leaves M4 63 mV (slow_cold) above
   Vdsat. Rejected.
2. Stacked core (M1 5 series x 5 parallel units of the pair's W=4 L=1, M2 5 x 20: the
   pair's current density and 25 times the area) with lvt W=16 L=16 PMOS: Vdsat 0.48 to
   0.59 V, the mirror never saturates. Rejected.
3. W=48 L=10 PMOS, MP9A L=3.5, R_B L=30.3 (round 1): IB sigma 1.40 to 1.47 %; but the
   bias bench's operating point failed at slow_cold and start-up took 3.7 to 6.6 us
   (about 4 pF more gate capacitance on NG and PG).
4. MP6 removed (the interlocked VCP and VCN cascode-bias loops stopped the operating
   point: with either fixed it converged), PMOS W=34 L=7, cascodes L=1 (round 2):
   converges at all five corners, IB sigma 1.72 to 1.80 %, start_us 2.2 to 4.4 us,
   startup_final_pa at most 62 pA, IB within -0.5 to +1.6 % of tt over the corners,
   cell_gm_vdd_pct 0.109 %. In the whole macro it failed: the wake bench stopped at
   PD's release at slow_hot ('timestep too small', trouble at vdd#branch), and BIAS_OK
   rose 0.40 us after the release at tt, a glitch while the core was still starting,
   so CLAMP fell at 0.88 us, before the bias existed (finding R10); the comparator
   compares a PG-side current with a single-unit NG-side replica that no longer
   matches the stacked core. The macro keeps the first-cut bias until that is mended
   (signoff sim wake, tt and slow_hot; the first-cut bias with the new cells: settle
   4.18 us at slow_hot).
5. Round 3 (not merged; cell run build/runs/cgm_bias/ of its own copy). Cause of the
   slow_hot stop: SR1, the node between the PD-gated start-up pull-ups MPR1 and MPR2,
   had no capacitance but their gates, and PD's 1 ns fall dragged it from 1.62 to
   0.45 V within the edge; with the gates at VSS (MP13 holds SU in power-down) the
   release ran. A start-up sense from NG (an NMOS copy of M1) and a BIAS_OK comparator
   with both inputs from NG (M1 and M2 replicas, 5 rows each) trip at 0.73 to 0.78 of
   the core current at all five corners, and the wake bench gave settle, BIAS_OK and
   CLAMP of 2.90 / 0.75 / 1.23 us at tt, 2.41 / 0.71 / 1.17 at fast_hot and
   3.87 / 1.48 / 2.38 at slow_hot, IB sigma 1.68 to 1.84 % (50 samples). It failed at
   slow_cold (the macro's operating point fell back to a transient one and stopped at
   1.001 us) and at fast_cold (the reference operating point landed on the off state:
   a 0 mV reference step, so settle_us printed its 30 us bound). Open (pending
   bias_mismatch).

### The core drawn (layout/roubiq_core.tcl)
Built once for the first-cut cells and again for the three mismatch cells; signoff run
of signoff/roubiq_core.toml each time.
1. Rows given as bare element lists (`{isl SA {one M1A/a}}`) were read as two words and
   the script stopped with "no group". Fix: islands take a list of elements.
2. LVS: VSS shorted to PDI: a gate via sat 0.36 um from a tap via and their metal 1
   touched (also 204 metal-2 spacing errors). Fix: gate stubs 0.45 um left of the
   device edge, devices 1.6 um from their tap.
3. LU.2, 75 errors: the long L=8 mirror more than 15 um from a tap. Fix: a tap strip
   under every n and p row.
4. Metal-1 spacing, 288 errors: the kit's via1 is too wide across stripes at the
   0.44 um pitch of L=0.15 fingers. Fix: a via1 whose metal 1 runs along the stripe.
5. Metal-4 minimum area on one-track spines. Fix: every spine 0.5 um longer each way.
6. capm.11: the VSS arm beside a plate corner. Fix: moved to the array's right side,
   over 1.34 um from the plates.
7. Magic drops labels with '/': "X1/GC" was silently not written. Labels are X1_GC,
   which is how signoff names x1/gc in the flat extraction.
8. The kit's MIM procedure clamps W and L to 30 um. Fix: wmax and lmax passed with the
   unit size.
9. Z2-Z3 coupling 125 fF while both lines shared each gap. Fix: alternating gaps,
   separate spine columns, X3 nearest the array: 18.5 fF (22.4 fF in the second cut).
10. Second round's resizes: p mirrors at L=0.25 drawn in two fingers did not merge in
    LVS (19 pfets more in the layout than in the schematic, their shared stripe open)
    and left 57 metal-1 minimum-area errors; the 16 um wide L=6 bias units broke LU.3
    (p diffusion over 15 um from an n tap). Fix: the L=0.25 mirrors in one finger, the
    bias units in two (drc and lvs pass).
11. The extracted core ran faster than its schematic: LPOUT f0 1.0006 MHz against
    0.922 MHz at tt (+8.5 %), +6.5 % at slow_hot and +10.2 % at fast_cold, so the
    spread grew from 1.824 to 1.886, over the window's 1.857 (signoff sim ac on the
    extracted core, first layout of the mismatch cells); analytic read LP 12 % and HP
    17 % above equations (6a-c). Cause: every inner net carries 80 to 235 fF of wiring
    (the channel tracks run from the net's first pin to its spine at the right of all
    rows), against about 10 fF of estimated wire load: DA, DB, NA, NB, PI and D, the
    degenerated mirrors' gates, carry 170 to 235 fF, and a degenerated node counts
    1 + gm*R times, so the loops lag more, most at fast_cold. The second round of the
    cells (IBIAS units 5/4, which took 100 fF of Miller capacitance off each Z node at
    the slow corners) brought the extracted spread to 1.824 (0.7322 and 1.3357 MHz with
    30.54 um units). Not mended: shorter tracks (to the pins' span, spines beside the
    rows they serve) are the lever left; pending.
12. Centring on the extracted core (finding R1, S7): 31.1 um units gave 0.7034 and
    1.2801 MHz; 31.0 um units 0.7084 MHz at slow_hot, 0.9454 at tt and 1.2897 MHz at
    fast_cold (signoff sim ac, five corners; the first clean-clone CI run of this
    round), margins of 1.2 and 0.8 %. After RCN's change (below) f0 fell 0.6 to 0.9 %;
    30.85 um gave 0.7116 and 1.2924 MHz, and 30.94 um 0.7073, 0.9431 (tt) and
    1.2842 MHz, margins of 1.0 and 1.2 %: inside the window, short of S7's 1.5 % on each
    side, which the spread of 1.816 does not allow.
13. op_headroom at slow_cold read 89.0 mV in the first clean-clone CI run: the n-side
    output mirrors (MNB, MNP1-3, MNA, MNN1-2, 4/0.5 at 4.86 uA) of the drawn cells, whose
    drains sit at VCN less the cascodes' Vgs; VCN = Vgs(MNCN) + 125 mV across RCN at
    slow_cold, and the n cascodes had over 140 mV to spare. Fix: RCN L=280 to 308 (+10 %,
    about +12 mV on VCN, in all four sheets and the layout table): the macro's least
    headroom 101.8 mV at slow_cold (cgm_bias's MP2), 114.6 mV at slow_hot (signoff sim op,
    five corners).
14. Short tracks (mends item 11). The channel router drew every track from its net's
    first pin to a spine right of all rows. Changes: nets used only inside one cell get
    a metal-4 spine among their own pins and every track ends at its last pin or its
    spine; the sensitive tracks (DA, DB, NA, NB, PI, D, VCP, VBP, VCN, SA, SB) take the
    top of each channel with 0.8 um gaps (1.6 um gave no more and cost 90 um of height);
    rows reordered so that a net's rows are adjacent. A first try shorted X1's GC to VSS:
    a spine crossed the via3 strip of the CC MIM's bottom plate, outside the kit cell's
    box; the keep-out now covers it. Cell X2 (extracted, fF): DA 186 to 44, DB 171 to
    45, NA 139 to 51, NB 145 to 48, PI 156 to 48, D 165 to 44, VCN 126 to 55, SA 149 to
    72, VCP 190 to 105, VBP 203 to 110 (the long MPF/MPT/MPR gate bar and MNR2's spine
    from the tail row). Port tracks now run side by side in the right-hand column
    (IAP-REF 65 fF, PDB-PDI 46 fF). Area 2.148e5 to 2.083e5 um^2 before re-centring.
    analytic at tt: f0_err 7.95 to 4.46 %, q_err 5.14 to 3.18 %; f0 fell from 0.943 to
    0.858 MHz (the Z nodes' wiring is no longer offset by the lag) and the spread from
    1.816 to 1.771. Re-centred: 27.82 um units gave 0.7975 to 1.4317 MHz, 29.5 um 0.7120
    to 1.2657, 29.4 um 0.7167 (slow_hot) to 1.2746 MHz (fast_cold), margins 2.4 and
    2.0 %; analytic_f0 4.14 to 4.73 % and analytic_q 2.92 to 4.18 % over the five
    corners; cf_stability 63.5 to 69.0 deg (signoff sim ac, analytic, cfstab, five
    corners). The 29.4 um units are under the architecture's 30 um (pending).

### out_stage: class-A range and headroom (cell run: build/runs/out_stage/, not committed)
The first cut was class A with I0 = 3.5 uA on its input: dead at -10 uA of input
offset (gain 0), its own current 69 uA, input 518 Ohm, input pole 97 MHz, headroom
-19 mV (MP3C, slow_hot) and -258 mV (fast_hot). A +-10 uA range (3 sigma of the LP
offset current plus the 40 mV signal's 1.9 uA) in class A would need over 100 uA of
quiescent current into R_L; a complementary-follower input does not fit in half of
1.62 V at slow_cold.
1. Class-AB flipped voltage follower (MCG common gate holds IN near REF; MN1A sinks and
   M1 sources the input current; a floating class-AB control MCN/MCP between their
   gates; MN1A and M1 each copied by 2 then 5 into LPOUT): peaking 1.5 to 1.8 times at
   50 to 60 MHz, input impedance peaking near 100 kOhm, offset -7.7 and -15.7 mV. Cause:
   node A lagged the 1.8 uA control. Fix: 0.3 pF MIM CAB across the control, MCG at
   3.5 uA.
2. Then 110 uA, over the budget, offset up to +23.6 mV: lvt L=0.5 output mirrors ran
   5.79 instead of 5 (DIBL), gain down 10 to 19 % at +10 uA. Fix: L=1 standard-Vt output
   mirrors, L=4 bias: gain down 4 to 10 % at +10 uA.
3. Cascode MP2C on vb, lvt output diodes, then MCG W=3, MN1A W=4, MNF W=16: every
   device of the stage 107 mV or more above Vdsat at every corner, quiescent 4.4 uA a
   side, the stage's own current 86.0 uA at tt (+16.8 uA against the 19 uA budgeted).
   signoff sim ac, thd, op at five corners (first-cut cells): out_margin_ua 0.06 uA
   (slow_cold) to 7.18 uA; thd -53.1 to -58.9 dBc; gain -0.19 to -0.31 dB; LPOUT
   offset -10.4 mV (slow_cold) to +7.8 mV (fast_hot, DIBL of the first copies); input
   578 to 1381 Ohm at 1 MHz and the input-and-mirror pole 58 to 92 MHz, against the
   architecture's 0.45 kOhm and 100 MHz (not met; pending).

### Benches, second round
- KLU stopped the wake transient at PD's release ('timestep too small', trouble at
  vdd#branch) at all five corners once the core was extracted (sign-off run of this
  round); the same deck on the Sparse solver runs: settle_us 5.75 us at tt, 8.19 us at
  slow_cold, 3.41 us at fast_hot (signoff sim wake, three corners, 4 min 10 s on 3
  cores). The wake bench is on the Sparse solver now, and slower (pending).

### Crossings (make crossings, once, outside CI)
`signoff run signoff/crossings.toml --only spec` on the drawn core with the first-cut
bias and the class-AB output stage (1 min 52 s on 6 cores). Corners: x_ss_cold (ss,
1.62 V, -40 C, nominal passives), x_ff_hot_lowv (ff, 1.62 V, 125 C, nominal
passives), x_ff_rc_high (ff, 1.8 V, 27 C, res and cap high), x_ss_rc_low (ss, 1.8 V,
27 C, res and cap low).

| row | tt | x_ss_cold | x_ff_hot_lowv | x_ff_rc_high | x_ss_rc_low |
|---|---|---|---|---|---|
| lp_f0 (MHz) | 0.94567 | 0.97278 | 0.9025 | 0.73044 | 1.26907 |
| lp_q | 0.69945 | 0.70968 | 0.68526 | 0.69511 | 0.70634 |
| bias_startup (us: PD release / 1 us ramp / 100 us ramp) | 1.2252 / 1.1139 / 0.0 | 1.1674 / 0.9951 / 0.0 | 1.7207 / 1.4004 / 0.0 | 1.1255 / 1.0432 / 0.0 | 1.2395 / 1.1487 / 0.0 |
| cf_stability (deg) | 72.615 | 74.802 | 77.862 | 74.224 | 71.234 |
| loop_excess (rad) | 0.00763 | 0.01016 | 0.00548 | 0.00111 | 0.01151 |
| op_saturated (mV, least Vds - Vdsat) | 104.95 | 95.62 | -57.56 | 85.66 | 127.95 |

Every row holds at every crossing but one: at ff, 125 C and 1.62 V cgm_bias's cascode
MP4 is 57.6 mV out of saturation (8.16 uA), and the output stage's MCG (-7.8 mV) and
MP2C (-1.8 mV) sit at its edge (signoff/crossings' op log). Kept as a case: the
crossings configuration keeps the corner; not mended (the stacked bias of the second
round held MP4 at +46 mV at fast_hot, but is not merged).

### Closing the corners round
- core_iq 275.55 uA at tt against the three cells' 275 uA (sign-off run of
  roubiq_core). Cause: every cell's VCN line ran its diode MNCN on a full VBP unit
  (MPT2, 1.75 uA at tt of about 89.5 uA a cell) though VCN draws no DC. Fix: MPT2 8/6
  (half a unit), MNCN 0.5/4 (the same current density at half the current) and RCN
  585 (from 308; VCN within 3 mV of before at slow_cold, +4 mV at tt, +8 mV at
  fast_hot), in the four zc_cfta sheets and the layout table. The longer RCN widened
  its row: cut at 100 um (six bars) the core grew from 2.036e5 to 2.320e5 um^2, at
  80 um (eight bars, one more row of bars in each cell) to 2.116e5; at 70 um (RCN in
  nine bars, RCP in two) it is 2.055e5 um^2. Nine bars of 584/9 um failed LVS (the
  extraction reads each bar's L to the micron: 576 um), so RCN is 585 um, nine bars of
  65. core_iq 273.38 uA at tt on the extracted core (signoff run signoff/roubiq_core.toml,
  DRC, LVS, extraction and the layout fault pass); op_headroom 101.75 mV at slow_cold
  (cgm_bias's MP2; the cells' least 109.5 mV) and 114.61 mV at slow_hot (signoff sim op).
- Wake bench time. The sequencer's XSPICE devices make ngspice cut trtol from 7 to 1
  for the whole circuit ('Reducing trtol to 1 for xspice A devices'), and the wake
  transient took 3.5 to 4 min a corner. 'set xtrtol=7' restores the default that every
  other bench runs with: at slow_cold 7366 time points against 11840 and a transient
  of 32 s against 56 s (ngspice's rusage, the two decks run side by side on an
  otherwise idle machine, extracted core); settle_us 7.5201 against 7.5199 us, BIAS_OK
  and CLAMP within 0.4 ns. At tt 35 s against 93 s for the whole run, settle 5.2282
  against 5.2281 us. KLU ran the tt deck (31 s) but had stopped at PD's release at
  every corner on the earlier core; the bench stays on Sparse.
- The wake bench's reference operating point at slow_cold failed every stepping method
  once MLD and MNIK were narrowed and CC shrunk (clean-clone CI run at 09:31 UTC): the
  transient fallback landed on the off state, so the reference step read 0 mV and
  settle_us printed its 30 us bound, though the transient itself settled to 27.9 mV.
  Direct ngspice runs had converged, which hid it: signoff runs ngspice in its HSPICE
  compatibility mode ('hs a'), and in that mode the same deck failed (reproduced with
  set ngbehavior=hsa). Tried on that deck's operating point alone: gminsteps=10 or
  100 and srcsteps=100 (fail, off state); reltol 1e-4 (converges, 27.8987 mV, but the
  architecture's Measuring asks for 1e-5); rshunt=1e12, 1 pS from every node to
  ground (converges at 1e-5 by true gmin stepping, 27.8984 mV). The wake deck has
  rshunt=1e12: settle_us 3.27, 2.54 and 2.42 us at slow_cold, tt and fast_hot (signoff
  sim wake). The fragility itself stays listed (op_convergence).
- cgm_bias's cascodes over the five corners (signoff sim op, five corners, schematic;
  Vds - Vdsat in mV, Vds in brackets): MP2 102 (192) at slow_cold, 123 (256) at tt,
  118 (319) at fast_hot; MP4 503 (560), 247 (329), -67 (73). The low-voltage cascode's
  Vsd (MP9A in triode under the MP9B diode, twice MP4's current density) rises where
  MP2's Vsg falls, so at fast_hot MP4 leaves saturation, as at the ff 125 C 1.62 V
  crossing (-58 mV). Not mended; listed (bias_cascode_fast_hot) for the bias's
  redesign, which must set that Vsd from a replica that tracks MP2's Vdsat.

### zc_cfta: VBP at wake-up
The split of the wake budget (architecture, Budgets: bias to BIAS_OK <= 3 us, clamp
delay 0.5 us, loops <= 1 us, filter to 1 % <= 2 us) was missed though wake_settle was
met. Cause: in every cell VBP is set by one diode branch (MNR, one I_B/4 unit, about
1.7 uA at tt) that must pull about 7 pF of p bias-unit gates (MPF x6, MPT, MPR, MPT2,
all L=6 for matching) from VDD to its operating point after power-down. On the drawn
core VBP reached 1 % of its final value 0.76 to 0.82 us (tt), 1.45 to 1.78 us
(slow_cold), 0.18 to 0.22 us (slow_hot), 1.20 to 1.28 us (fast_cold) and 0.31 to
0.39 us (fast_hot) after CLAMP fell; meanwhile the unbiased followers let Z2 and Z3
run to VSS, and LPOUT swung -257/+216 mV at slow_cold and up to -340/+468 mV
(fast_hot) before settling (signoff sim wake, five corners, and a copy of its deck under
build/ that also saves the cells' VBP, VCP, VCN and Z nodes; 1 % band taken about each
node's 21 to 31 us mean, times from CLAMP's fall).

Fix: a self-timed booster in each cell, the same in all four sheets, no new port (X1's
CLAMP is tied off, so nothing gated by CLAMP would act there). PD arms it: MWR pulls
the detector node DET low, so the inverter MWIP/MWIN holds BST high. When IBIAS comes
up after the release, MWL (nfet 10/1 on IBIAS, about 4 units) pulls VBP down through
the switch MWB beside MNR's unit, and the detector MWD (pfet 16/6, one VBP unit, so it
tracks MPR over corners) is compared with MWS (nfet 0.84/2.7 on IBIAS, 0.15 to 0.22 of
a unit) through MWSW. Once MWD out-runs MWS (MPR at about a fifth of its final
current), DET rises, BST falls, MWSW and MWB open and MWU latches DET at VDD. Once on,
and in power-down, no booster device carries current: core_iq 273.378 uA at tt as
before (signoff run signoff/roubiq_core.toml), i_active 428.83 uA as before and i_pd
7.533 nA against 7.495 nA (signoff sim supply, tt). Layout: all nine devices at the
right end of the P mirror row, the pfets on an n-well island there.

Attempts that failed on the way (signoff sim wake, schematic with wire loads unless the
drawn core is named, and the probed copy of the deck):
1. MWS 1.25/8 (10 um^2 of gate on IBIAS): IBIAS's rise coupled DET up to 0.38 V at
   slow_cold before the sink conducted, half way to the inverter's threshold. Fix:
   0.42/2.7 (1.1 um^2, later 0.84/2.7): DET stays under 0.05 V until the trip.
2. Latch without MWU: at fast_hot the macro's operating point failed gmin and source
   stepping and the transient fallback landed on the off bias (ref_step_mv 0.53,
   settle_us printed its 30 us bound). Cause: once tripped, DET was held by nothing but
   MWD in triode at zero current. Fix: MWU (BST low holds DET at VDD): true gmin
   stepping converges, as it did without the booster (I(VDD) 680.48 against 680.41 uA).
3. MWU and MWIP at L=0.15: an L=0.15 pfet leaks 15 nA at Vsg=0 at fast_hot (4 pA at
   L=0.5; DC deck of the kit's models), which lifted DET over the threshold 0.25 us
   after the release, before IBIAS came: the booster tripped unarmed; fast_hot settle
   2.96 us, LPOUT -300/+206 mV, VBP 1 % 0.38 us after CLAMP. Fix: L=0.5: settle
   2.52, 3.18, 3.78, 1.72 and 2.20 us (tt, slow_cold, slow_hot, fast_cold, fast_hot).
4. First drawn core (the n devices beside MNRK, MWD beside the VBP sources, the latch
   pfets at the end of the cascode row): DET carried 42 fF of wiring against about
   5 fF of estimated wire load, so it tripped late: VBP undershot by 80 to 120 mV, its
   1 % came 0.29 us after CLAMP at fast_cold and LPOUT swung to +197 mV there (MWD 4/6,
   MWS 0.42/2.7). Fix: every booster device in one row, and MWD 6/6 with MWS 0.84/2.7
   (more detector current): DET 30 fF, undershoot 70 to 100 mV, fast_cold +170 mV.
5. Sizes on the drawn core (its extracted netlist with the booster's W edited, the
   probed deck, fast_cold first): the undershoot comes from DET's charging delay, not
   from the boost: MWL 5/1 left VBP's dip (0.68 V against 0.735 V) and moved its 1 % to
   0.49 us after CLAMP (LPOUT -229/+322 mV); MWL 16/1 with MWB 2/0.15 dipped to 0.668 V;
   MWIN 1.5/0.15 (a lower threshold) gained 2 mV; MWD 12/6 with MWS 1.26/2.7 dipped to
   0.679 V, with MWS 0.84/2.7 to 0.689 V. Kept: MWD 16/6, MWS 0.84/2.7: 0.702 V, 1 %
   0.11 to 0.20 us after CLAMP, LPOUT +114 mV.
6. Beside MNRK the booster's tracks (DET, BST, WS, WB, IBIAS, PDI, VDD) added 7.2 um of
   channel a cell: 2.0965e5 um^2. In the P mirror row, whose channel has VDD and which
   VBP's spine and the IBIAS and PDI port spines pass, 6.0 um: 2.0897e5 um^2 (from
   2.055e5; signoff run signoff/roubiq_core.toml: DRC, LVS, extraction, the layout
   fault pass).

Result on the drawn core (signoff sim wake, five corners; before -> after):

| corner | settle_us | clamp_us | VBP 1 % after CLAMP (us, X1..X3) | VBP dip (mV) | LPOUT - REF (mV) |
|---|---|---|---|---|---|
| tt | 5.23 -> 2.54 | 1.48 | +0.76..+0.82 -> -0.26..-0.13 | 17 to 31 | -308/+411 -> -49/+41 |
| slow_cold | 7.53 -> 3.20 | 1.88 | +1.45..+1.78 -> -0.10..+0.01 | 21 to 34 | -257/+216 -> -32/+35 |
| slow_hot | 3.83 -> 3.76 | 2.37 | +0.18..+0.22 -> -0.88..-0.69 | 10 to 25 | -76/+35 -> -63/+36 |
| fast_cold | 4.93 -> 1.80 | 0.87 | +1.20..+1.28 -> +0.11..+0.20 | 19 to 33 | -286/+337 -> -28/+114 |
| fast_hot | 3.11 -> 2.42 | 1.42 | +0.31..+0.39 -> -0.56..-0.45 | 3 to 17 | -340/+468 -> -88/+46 |

The filter now settles to 1 % 0.93 (fast_cold) to 1.38 us (slow_hot) after CLAMP. The
dips of LPOUT at tt and fast_hot are 40 to 60 ns after CLAMP falls, the clamp's own
release with VBP already settled. At fast_cold CLAMP falls 0.25 us after BIAS_OK, while
VCP and VCN still settle (VCN to 1 % 0.38 to 0.46 us after CLAMP, from MPT2's
overdrive in VBP's dip): that is the +114 mV. Unchanged (signoff sim op, ac, cell):
op_headroom 101.75 mV (slow_cold) and 114.61 mV (slow_hot), floating_gates 0; LP f0
0.94899, 0.71671 and 1.2767 MHz at tt, slow_hot and fast_cold (0.94928, 0.71747 and
1.2755 before), Q 0.70405, 0.69691, 0.70059 (0.70503, 0.69757, 0.70103); loop_excess
0.00735 rad and gm_vdd 0.1118 % at tt.

### op bench: every finger judged
The op bench took a device as the lower unit of a series stack when its drain was the
source of a device on the same gate. The extraction names each finger of a device its
own way round (alternate fingers face opposite ways), so the fingers of every drawn
multi-finger device passed that test against each other and none was judged: MLD, MNIK,
MC, MNZK, MNCK, MPT2 and the others drawn in fingers (found while reading X2's XP1
cascode, whose fingers were skipped). Fix: the bench turns each device's pin list by
its operating point (drain at an n device's higher and a p device's lower end) before
it looks for stacks. Judged so, the D-side cascode MLD (12/0.5 in three fingers) sat
67.6 mV above Vdsat at slow_hot on the drawn core (signoff sim op, slow_hot), under the
90 mV budget: VD = VCN - Vgs(MLD) left MLD little, while MND below it had 239 mV. Fix:
MLD and its copy-side twin MNIK 2.5/0.5 (a higher Vgs puts VD and YI lower): MLD
101.5 mV at slow_hot, MND and MNI 104.7 and 102.7 mV at slow_cold (4/0.5 gave 88.9 mV
at slow_hot); the macro's least headroom 99.8 mV at slow_cold (X3's MFZ) and 91.6 mV at
slow_hot (X1's MC, also judged now). Cost: loop_excess at fast_cold 0.0155 to 0.0176
rad (cell bench, five corners, schematic), analytic_f0 at slow_hot 4.71 to 4.81 %
(signoff sim ac analytic, tt, slow_hot, fast_cold, extracted core); alpha, gm_vdd
(0.1118 % at tt), the Z offsets (sigma 11.8 to 12.0, 17.8 to 17.9, 8.8 mV over 50
samples) and Q hold.
### zc_cfta: F at 10 MHz
Budget (architecture, Budgets, current follower): under 0.5 % of the current into F lost
to the capacitance of what drives it, up to 10 MHz. Measured on the drawn core with two
decks copied under build/ (not committed), at each of the five corners:
- C_ext, what drives each F: the extracted devices of the other cells with a drain on
  Fn (the output cascodes MKxx and MLxx), their other nets held at the full circuit's
  operating point, plus every extracted capacitor on Fn except those to the receiving
  cell's own nets; AC at 10 MHz, C = Im(I)/w. Before: 12.9 fF of drains (25.8 at F3)
  and 201, 199 and 274 fF of wiring: C_ext 214, 212 and 300 fF at tt (the same within
  2 fF at every corner), against the 100 to 150 fF assumed so far. The wiring was the
  F tracks: each F pin (MKF, MC, MA2, MS8, the drivers' cascodes) sits 4 to 63 um from
  its row's left end, and every track ran from it to the F spine right of all rows,
  115 to 170 um, six or seven tracks a net, beside REF, IAP, Z2 and the other F spines
  (F1-F2 51 fF, F3-IAP 42 fF).
- Z_F, the receiving cell's input impedance: the macro of the ac bench on the
  extracted core, with the cell's own F pins (and its own nets' coupling to F) moved
  behind a 0 V source; AC current into Fn; Z_F = (v(F) - v(REF))/i(source). (v(F) alone
  carries REF's ripple from the output currents near f0.) The cell bench's
  cell_rf10_ohm is the schematic with estimated wire loads; the extracted GC (29 fF of
  wiring) and AT (50 fF) make the drawn loop slower: 3.92 kOhm at tt against 2.97.
- Lost fraction |x/(1 + x)|, x = jw*C_ext*Z_F, at 1 and 10 MHz.

Before (CC 5x5, F spines right of the rows):

| corner | C_ext F1/F2/F3 (fF) | \|Z_F\| 1 MHz (Ohm) | \|Z_F\| 10 MHz (Ohm) | lost 1 MHz | lost 10 MHz | cell_rf10_ohm |
|---|---|---|---|---|---|---|
| tt | 214/212/300 | 620-657 | 3921-4054 | 0.08-0.12 % | 5.47-8.19 % | 2967 |
| slow_cold | 215/213/302 | 804-824 | 5745-5923 | 0.11-0.16 % | 8.22-12.34 % | 4456 |
| slow_hot | 215/213/303 | 826-843 | 5555-5729 | 0.11-0.16 % | 7.95-11.97 % | 4305 |
| fast_cold | 213/211/298 | 476-508 | 2787-2893 | 0.06-0.10 % | 3.82-5.69 % | 2033 |
| fast_hot | 213/211/298 | 792-828 | 2656-2753 | 0.11-0.16 % | 3.63-5.40 % | 2027 |

What sets Z_F at 10 MHz (operating point at tt, cell bench deck): MC carries 10.33 uA
at gm 146 uS and gm/gds 8.4 into the degenerated diode D (R_D about 11.6 kOhm); the
amplifier MA1/MA2 runs 0.87 uA a side, gm 14.6 uS, into GC (CC 53 fF, MC's gate 23 fF,
wiring). Z_F = (r_o + R_D)/(1 + gm*r_o*(1 + A)) with A = gm_A/(g_o + jw*C_GC): 500 Ohm
at DC (A0 16.6), and at 10 MHz, above the loop's dominant pole, about
(1/gm)*(1 + R_D/r_o)*f/f_a, f_a = gm_A/(2*pi*C_GC). The loop's second pole is F's
own, gm/(2*pi*C_F) with C_F = C_ext plus the cell's own 46 fF (67 MHz at tt at F3): a
phase margin of 60 deg caps f_a near 0.6 of it. So at the limit
Z_F(10 MHz) >= 2*pi*f*C_F*(1 + R_D/r_o)/(0.6*gm^2) and the lost fraction grows as
(2*pi*f)^2*C_ext*C_F/(0.6*gm^2): the capacitance at F counts twice, the follower's
gm squared. A lone-cell deck (the cell bench with the extracted GC, AT, AL and D
wiring added and C_ext on F; 66.4 deg and 3.78 kOhm at tt against cfstab's 64.2 deg
and 3.92 kOhm at X3) gave, with no current added (tt, C_ext 300 fF; PM, |Z_F| at
10 MHz, lost):
CC 4x4 61.6 deg, 3.23 kOhm, 6.4 %; 3x3 56.7 deg, 2.76 kOhm, 5.5 %; 1x1 48.9 deg,
2.19 kOhm, 4.3 %; MA1/MA2 16/0.5 64.7 deg, 3.62 kOhm; MC 48/0.35 65.7 deg, 4.07 kOhm
(more gate on GC); MC 12/0.35 65.9 deg, 3.88 kOhm; MC 34/0.5 63.1 deg, 4.12 kOhm; a
resistor in series with CC (a phase-lead zero): 80 kOhm with CC 5x5 80.3 deg but 3.56 kOhm,
with 3x3 61.2 deg and 2.75 kOhm (the phase it buys does not lower Z_F, whose floor is
GC's own capacitance). The free 0.5 uA a cell (core_iq 273.38 of 275 uA) on the tail
raises f_a and lowers the margin as CC's cut does: at a given margin it gains nothing.

Attempts (the same change in all four sheets and in the layout table; signoff sim
cfstab and cell at the five corners, the two decks above on the extracted core):
1. CC 5x5 to 4x4: |Z_F| at 10 MHz 3321-3469 Ohm at tt, 4921-5114 at slow_cold,
   2359-2475 at fast_cold; lost 4.60-6.95 % at tt, up to 10.57 % (slow_cold, F3);
   cell_rf10_ohm 2383 (tt) to 3567 (slow_cold); cf_stability 59.06 deg at fast_cold
   (X3) and 59.59 at tt: under the architecture's 60 deg for 15 % less Z_F. Not kept.
2. The F1..F3 spines left of all rows (layout/roubiq_core.tcl: leftsp; 3 um apart),
   every F track now from its pins to the left edge, 4 to 63 um: C_ext 109, 93 and
   138 fF at tt (wiring 120, 101, 133 fF; the couplings to REF, IAP, Z2 and IB1 gone,
   F1-F2 17 fF, F2-F3 19 fF). Z_F unchanged (3920-4052 Ohm at tt), lost at 10 MHz
   halved: 2.34-3.64 % at tt, 3.39-5.44 % at the slow corners; cf_stability 73.35 to
   77.25 deg. Kept as the base of attempt 3.
3. Attempt 2 and CC 2.5x2.5 (the margin that the smaller F pole gave spent on the
   loop's bandwidth): cf_stability 64.38 (fast_hot, X3) to 69.06 deg, X3's unity gain
   33.6 MHz at tt (19.4 before); results below. Kept.

After (attempt 3, with the MIM units re-centred to 29.56 um):

| corner | C_ext F1/F2/F3 (fF) | \|Z_F\| 1 MHz (Ohm) | \|Z_F\| 10 MHz (Ohm) | lost 1 MHz | lost 10 MHz | cell_rf10_ohm |
|---|---|---|---|---|---|---|
| tt | 109/93/138 | 536-563 | 2612-2764 | 0.03-0.05 % | 1.54-2.46 % | 1713 |
| slow_cold | 110/94/140 | 627-642 | 3831-4036 | 0.04-0.06 % | 2.30-3.67 % | 2468 |
| slow_hot | 111/94/141 | 686-699 | 3751-3948 | 0.04-0.06 % | 2.26-3.61 % | 2516 |
| fast_cold | 108/92/136 | 427-456 | 1875-1992 | 0.03-0.04 % | 1.09-1.73 % | 1191 |
| fast_hot | 108/92/137 | 769-802 | 1897-1998 | 0.05-0.07 % | 1.11-1.74 % | 1327 |

The loss is down 2.9 to 3.4 times and still 2.2 to 7.3 times over the budget. The
faster followers lag less at f0, so f0 rose (0.7188 MHz at slow_hot, 1.2936 MHz at
fast_cold with 29.4 um units, 0.5 % under the window's top); 29.56 um units put it at
0.7113, 0.9390 (tt) and 1.2794 MHz, margins 1.6 and 1.6 % (spread 1.799 against
1.781 before). Unchanged or within the rows: loop_excess 0.00734 rad (tt), -0.00562 to
0.0155 over the corners; gm_vdd 0.1118 %; analytic_f0 2.83 to 4.43 %, analytic_q 2.98
to 3.64 %; op_headroom 101.75 mV (slow_cold) and 114.61 mV (slow_hot), floating_gates 0;
core_iq 273.378 uA; signoff run signoff/roubiq_core.toml: DRC, LVS, extraction and the
layout fault pass, area 2.1048e5 um^2 (2.0897e5 before: the F spines add about 8.5 um of
width left of the rows, the right-hand columns lose 6 um).

Out of reach within the current budget. What meeting it would cost (the lone-cell
deck above with C_ext 139 fF, the follower's units MPF, MKF, MC and the D diode
MND/MLD/RND scaled k times, the amplifier MPT, MA1/MA2, MAL1/MAL2 j times, CC chosen
for about 62 deg; PM, |Z_F| at 10 MHz, lost):
k = j = 1, CC 2.5: 65.9 deg, 2.57 kOhm, 2.29 % (tt); 3.36 % (slow_cold), 3.28 %
(slow_hot). k = j = 2, CC 3: 63.3 deg, 971 Ohm, 0.85 % (tt). k = j = 3, CC 3.5: 62.0
deg, 585 Ohm, 0.51 % (tt). k = j = 4, CC 4: 0.37 % (tt), 0.52 % (slow_cold), 0.55 %
(slow_hot). k = j = 5, CC 4.5: 0.41 % (slow_cold), 0.44 % (slow_hot). The budget at
every corner takes about five times today's follower and loop amplifier: MC 51.7 uA
and a 8.7 uA tail at tt, +48 uA a cell and +145 uA for the three (against the 1.6 uA
left in the cells' 275 uA), if the added follower current is taken out again at D by a
sink of its own; carried through the alpha copies (PI, Z and ZC branches at the
follower's current) it is about +170 uA a cell. Area: MC 120/0.35, 30 MPF units of
16/6 (about 2600 um^2 more a cell with MKF, MND and the sink), about 4 % of the core.
At C_ext 85 fF (drains and a few tens of um of F wiring) k = j = 2 would give 0.52 % at
tt and k = j = 3 0.30 %. Found on the way: at slow_cold MC carries 7.3 uA (VBP's unit
current follows the bias), under the budget's class-A 10 uA, which holds at tt (10.33
uA), slow_hot (10.83 uA), fast_cold (10.28 uA) and fast_hot (15.43 uA).

The sign-off run of signoff/roubiq.toml (-j 3) ends SIGNOFF OPEN with model_f0 alone
failing (pending): lp_f0 0.71128 to 1.2794 MHz, lp_q 0.6908 to 0.71215, lp_q_mismatch
0.65938 to 0.75476, thd -52.63 dBc (slow_cold), i_active 428.83 uA, i_pd 6.93 nA,
wake_settle 3.779 us (slow_hot), cf_stability 64.381 deg, analytic 4.4252 and 3.6385 %,
loop_excess 0.0155 rad (fast_cold), gm_vdd 0.1118 %, op_headroom 101.75 mV, z1..z3
offsets sigma 11.77, 16.76 and 10.10 mV (50 samples), out_class_a 1.0141 uA. The
offsets read 11.17, 14.64 and 9.04 mV on the core before; capacitance does not enter
the operating point, and the extraction renumbers every device, so the same seed deals
the mismatch draws to other devices: with --seed 2 the core before reads 12.83, 17.29
and 9.29 mV and this one 13.68, 18.23 and 9.43 mV (signoff sim ac --corner tt --seed 2).

Commands: make netlist layout; signoff sim signoff/roubiq.toml cell --corner
tt,slow_cold,slow_hot,fast_cold,fast_hot -j 3; the same for cfstab, analytic, ac
(--samples 0) and op (slow_cold, slow_hot); signoff run signoff/roubiq_core.toml -j 2;
signoff run signoff/roubiq.toml -j 3 (below).

### out_stage: input impedance (a redesign, not merged; cell run: build/runs/out_stage/ of its own copy)
Budget (architecture, Budgets and the block table): input about 0.45 kOhm or lower at
1 MHz and the input-and-mirror pole at 100 MHz or more at every corner. The cell run
(build/runs/out_stage/, not committed) is two copies of the stage, each on its own
cgm_bias (IB4), REF as the bench fixture presents it, an AC current into IN with no
DC and 100 fF from IN to VSS (the ILP net of the extracted core: 93 fF of wiring plus
X2's XP1 drains). Copy a drives R_L and the 2 pF sample capacitor (offset, input);
copy b holds LPOUT at REF with a 0 V source (current gain i_out/i_in, its -3 dB
frequency, which is the pole figure, its peaking, and the one-pole equivalent of its
phase at 1 MHz, fp = 1 MHz / tan(-phase)). First cut with this deck: input 0.64 to
1.46 kOhm at 1 MHz, -3 dB 57 to 80 MHz with 1.6 to 2.7 dB of peaking (43 to 65 MHz
with no capacitance on IN), fp 26 to 38 MHz, LPOUT offset -8.9 (slow_cold) to +9.1 mV
(fast_hot), 86.0 uA at tt. Causes: the input is the flipped voltage follower's loop
gain, gm(MCG) times the impedance at B times the shunts' gm, and the mirror pole is
the L=2 and L=1 copies (the diode node d3 alone 3.1 ns of the 5.0 ns delay at tt).
Attempts, in order (figures from the cell run, five corners, 100 fF unless noted):
1. Mirrors at L=0.5 (MN1A, MN2, M1, MP2, MP3, MP4, MN3, MN4 with their references),
   nothing else: -3 dB 178 to 324 MHz with no capacitance on IN, but the input still
   0.51 to 1.25 kOhm (MCG's gain at B only 17 at tt, 9 at slow_hot, where MCG sits
   98 mV from triode) and the offset +37.5 mV at fast_hot (pfet_01v8_lvt at L=0.5 has
   gm/gds 8 to 21: DIBL between diodes at Vgs and copies at VDD/2). Fix: cascodes.
2. Low-voltage cascodes on every mirror (NMOS on vcn, PMOS on vcp, each line a diode on
   a res_high_po drop): 13 to 26 dB of peaking once the ILP net's 100 fF sat on IN
   (the inductive input against it near 100 MHz; MCG's 30 uS could not damp it). MCG
   at 3u with a cascode MCGC: input 0.23 to 0.39 kOhm, peaking 1.3 to 3.7 dB with CAB,
   8 to 21 dB without it, worse with capacitance on B. Cause: vb, now behind RVB,
   followed IN through MCG's Cgs, so MCG lost its gm where the loop needed it. Fix:
   CVB (0.8 pF) on vb, the cascode lines decoupled (CVCN 0.2 pF, CVCP 0.8 pF: MP4C's
   0.9 pF of Cgs moved vcp and delayed the P-path current by 1 to 2 ns), a snubber
   RSN/CSN on IN; CAB (0.3 pF across the control) removed: with A following B by 0.3
   to 1.5 (corner-dependent), it added up to 0.15 pF at B.
3. PMOS mirror at L=0.5 with its diode cascoded (MP3C): MP3C out of saturation at
   slow_hot (-55 mV) and fast_hot (-269 mV), ratio error 13.5 % at fast_hot (+28 mV of
   offset). Cause: pfet_01v8_lvt keeps |Vt| 0.29 V at L=0.5 at ss 125 C and 0.09 V at
   ff 125 C, and a cascoded diode needs Vt above the cascode's Vdsat plus 180 mV of
   margins. Fix: MP3/MP4 at L=0.75, MP3C and MP4C wide at equal density (a narrower
   MP4C put MP4 30 mV lower and cost 4 % of gain), N-path ratio x4 then x2.5 (the d3
   node 2.1 ns to about 1 ns at slow_cold for 2Iq = 9 uA more). At fast_hot MP3C still
   runs in triode: the P-path ratio errs by 2.7 % there (LPOUT +5 mV); no row judges
   fast_hot headroom.
4. Input offset current: with 3u into IN and Ib1 through B, the sink MNB2 (5u from the
   IBIAS diode) against the PMOS units from vgp gave -0.70 to +0.74 uA (LPOUT -18.6 to
   +13 mV) over the corners: the NMOS and PMOS references' DIBL differ by corner. Fix:
   MNB2 copies MPX, a replica of one PMOS unit on two NMOS diodes (xr near IN's level);
   PMOS bias units at L=4; MNX and MNB2 nfet_01v8 W=4 L=4 (the x4 copy of a lvt W=2
   L=2 unit gave 0.48 uA sigma over 30 samples, now 0.22 uA, as the first cut's 0.23).
5. The LP source out of saturation: with IN 0.30 V above REF at slow_hot (RVB2 40 um,
   MCG W=24), X2's XP1 PMOS cascode had -8.6 mV of headroom (153 mV in the first cut;
   read from signoff sim op at slow_hot, whose row skips that device: the extraction
   names its drain and source the other way round, so it reads as a stack). Fix: MCG and
   MCGC W=32 (Vdsat 0.13 V at ss 125 C), RVB2 6 um: IN 0.18 V above REF at slow_hot,
   XP1's cascode 106 mV (212 mV at slow_cold).
6. The macro's operating point: with the sheet's first device order the wake bench at
   slow_cold fell back to a transient operating point on the off state (0 mV
   reference step, settle_us printed as its 30 us bound; signoff sim wake
   --corner slow_cold). True gmin stepping converged for 8 of 12 random device orders
   of this stage and for 6 of 6 of the first cut (the wake deck's operating point at
   slow_cold, build/runs/out_stage/wakedbg/). The sheet lists its devices in an order
   whose wake operating point converges at every corner; ac and thd at slow_cold still
   fall back to the transient one (below). The fragility is the pending operating-point
   item, with less margin than in the first cut.
7. Class-A range under mismatch: out_class_a 0.093 uA (sample 45, signoff sim ac
   --corner tt, 50 samples): the quiescent current fell to 65 % in that sample. Cause:
   the VP stack replica M1R (W=0.85 L=0.5, 16.7 mV sigma) and MCPR set Iq. Fix: M1R
   W=3.4, MCP and MCPR W=16, MNP W=3.6 L=4 (Iq 4.7 uA at tt): 0.620 uA, against 0.922 in
   the first cut.
8. The vcp line grew 1.7 times from ss -40 C to ss 125 C (u times res_high_po), so MP3
   (slow_cold) and MP3C (slow_hot) could not both hold 90 mV. Fix: MNCP at L=4 as MNP:
   1.34 times; RCP 165 um. With RCP 150 um the THD at fast_hot was -52.34 dBc (MP4 84 mV
   from triode there); with 165 um -53.34 dBc.
Result (cell run, 100 fF on IN): input 146 to 234 Ohm at 1 MHz, -3 dB 110 (slow_cold)
to 172 MHz (fast_cold), peaking 0.08 to 0.71 dB (102 to 159 MHz, under 0.2 dB, with no
capacitance on IN; 103 to 160 MHz, 0.8 to 2.2 dB, with 200 fF), fp 47 to 77 MHz,
current gain 9.88 to 10.04, LPOUT offset +3.5 to +7.1 mV, the stage's own current
115.5 uA at tt (+29.5 uA). Mismatch (30 samples at tt, this stage and its cgm_bias
only): LPOUT offset sigma 12.2 mV (first cut 6.9 mV), current gain sigma 5.2 % (2.2 %),
input offset current sigma 0.22 uA (0.23 uA): the fast copies are small (MN1A W=4
L=0.5, M1 W=2.25 L=0.5), and matching them as the first cut did would cost the pole its
margin at slow_cold (a variant with MN1A W=4 L=0.75 and M1 W=3 L=0.75: -3 dB 72 MHz at
slow_cold, offset sigma 13.5 mV). Macro (signoff sim, then signoff run
signoff/roubiq.toml): i_active 464.8 uA (428.8), out_class_a 0.620 uA (0.922), lp_thd
-59.1 / -58.4 / -67.3 / -56.4 / -53.3 dBc at tt / slow_cold / slow_hot / fast_cold /
fast_hot (first cut -59.2 / -52.7 / -54.2 / -58.2 / -59.2), lp_gain_db -0.18 to +0.03
(-0.42 to -0.28), LPOUT offset +2.9 to +7.1 mV (-9.8 to +7.1), wake_settle 7.40 us at
slow_cold (7.52), op_headroom 101.2 mV (slow_cold, MP3) and 108.9 mV (slow_hot); over 50
samples lpout_off_mv sigma 22.5 mV (20.4) and lp_gain_db sigma 0.43 dB (0.27). In the
sign-off run the ac and thd benches at slow_cold took their operating points from
ngspice's transient fallback (signoff's note; the macro on, 302 uA, every figure out):
the fragility of item 6.
Verdict: not merged. The input impedance and the pole of the architecture's budget were
met, but the stage drew 29.5 uA more, its offset and gain matching halved (the fast
copies are small), two devices ran out of saturation at fast_hot, and the macro's
operating point at slow_cold fell to the off state with one device order of the sheet:
an operating point that the netlist order decides marks a stage that may also not start
in silicon, and the first cut's stage has none of these faults. What the budget buys is
small here: the LP source is a cascoded copy of megaohms, so 0.86 against 0.17 kOhm at
1 MHz moves 0.05 % of the LP current, and the 69 MHz pole adds 0.8 degrees at f0
outside the loops. The first-cut stage stays (pending out_input).

### Sign-off time
The clean-clone CI run at the end of the corners round (09:59 to 10:07 UTC, 8 cores):
the whole of `.ci/run`, both sign-off configurations with their faults, 7 min 11 s,
under the 30 minutes asked for. One bench at one corner: the wake bench, the longest,
took 70 s at slow_cold (`time signoff sim signoff/roubiq.toml wake --corner
slow_cold` on an idle machine, 09:55 UTC), over the 60 s asked for: its reference
operating point takes 24 s there (dynamic gmin stepping fails, true gmin stepping
converges; the deck's operating point alone, timed), and the transient about 45 s
(32 s before the last cell changes, CC 2.5 um and MLD 2.5/0.5). With noopiter (the
operating point straight to gmin stepping, as the plain Newton start failed there
anyway) the reference is the same, 27.8984 mV, in 11 s of operating point (rshunt
1e11 gave 8.8 s but a 3 uV different reference and ten times the shunt; itl1=1000
18.8 s), and the bench 62 s (the same timing, 09:58 UTC; the deck alone under ngspice
64 s): still just over; listed (then as wake_bench_time, now bench_time, below).

The next round, on the same design (timings with `time signoff sim signoff/roubiq.toml
BENCH --corner C`, one at a time on an otherwise idle machine, 10:20 to 11:15 UTC on
2026-12-25; the same command varied from 40 to 59 s from run to run, the first of a
series the slowest, so single timings carry about 30 %):
- Where the wake bench's time goes (slow_cold, scratch copies of its deck with
  `rusage all`): 3391 Newton iterations for the reference operating point, then 17155
  transient iterations over 5766 accepted and 798 rejected time points; 70 % of the
  time is device evaluation. The time points sit at the wake itself (1 to 3.5 us: PD's
  release, the start-up, BIAS_OK, the boosters, CLAMP, down to 0.4 ns a step); from
  3.5 us on the 10 ns maximum step sets them. The sequencer's XSPICE devices and the
  10 MHz clock cost nothing measurable: the deck without them took as many time
  points (5756).
- chgtol: the deck's 1e-17 (ngspice's default is 1e-14) drove the step at the wake.
  With the default the figures move by at most 0.3 ns (settle_us 3.2671 against
  3.2668 us, BIAS_OK, CLAMP and READY within 0.3 ns) and the transient takes about
  half the iterations (15155 against 8961 over a 21 us run; 1e-15: 11534, the figures
  unchanged; over the bench's 31 us run 17155 against 10961, with 3907 accepted and
  392 rejected time points). The wake deck now uses the default; thd keeps its 1e-17
  (its time is under the goal).
- Tried and not kept: a 21 us run (the architecture's Measuring asks for runs of 30 us
  or more); gear integration (21234 iterations); `bypass=1` for the whole deck (the
  reference operating point came out at -7.1 mV, the macro half off) or for the
  transient only (11 % faster, settle_us 0.8 ns off); gminsteps 5, 10 or 20 for the
  reference (spice3 gmin stepping, which fails there and lands the macro off).
- The wake bench after the change (31 us run, default chgtol): 59 and 45 s at
  slow_cold, 56 s at tt, 51 s slow_hot, 66 and 56 s fast_cold, 55 s fast_hot. With a
  21 us run (tried, not kept): 45 s at tt, 47 s slow_hot, 44 s fast_cold, 37 s
  fast_hot; the last 10 us of the 31 us run add about 2000 of its 10961 transient
  iterations at slow_cold, all at the 10 ns maximum step.
- The other benches at slow_cold, their slowest operating point: ac 136 s, thd 49 s,
  supply 55 s, bias 25 s, cell 6 s, analytic 28 s, cfstab 48 s, op 20 s (that ac run,
  10:44 UTC, also gave the output stage's class-A margin at slow_cold over its 50
  samples: least -0.61 uA, 21 of 50 under 0; pending out_class_a_slow_cold). ac runs 51
  simulations there (the corner and the 50 mismatch samples of lp_q_mismatch and the
  offset rows) on 8 cores, each with two operating points by gmin stepping (the op
  before the AC analysis and the AC analysis's own). ac now takes its figures from the
  AC analysis's operating point (`.options keepopinfo`, plot op1): 14 s to 9 s a run,
  the same figures to the last digit; the bench 136 to 78 s at slow_cold and 98 to
  63 s at tt. thd and supply read their operating-point checks from the transient's
  first point, which is the same operating point: thd 49 to 38 s, supply 55 to 40 s
  at slow_cold, the same figures to the last digit. cfstab's six AC analyses each
  solve the operating point again (ngspice has no way to reuse it); it stays at 48 s.
- Why every operating point needs gmin stepping (the lone cell, the bias alone and
  the macro alike): in the macro at tt dynamic gmin stepping stalls at 3.04e-8 S and
  fails, then true gmin stepping converges (ngdebug). With 1/3.2e7 S from every node
  to ground (rshunt) the macro solves with the bias core nearly off (0.8 mV across R_B
  against 65 mV), the start-up's SU high (0.66 V) yet not reaching the on state, BIAS_OK
  low and CLAMP high; with 1/3.4e7 S it solves with the core on. The self-biased core's
  near-zero state and its on state meet in a fold there, which dynamic gmin stepping
  does not pass. Nodesets on the bias lines (NG, PG, VCN, VCP) and the logic nodes
  (BIAS_OK, CMP, CMPB, SU, CLAMP, PDI, PDB) did not change it. Not mended
  (op_convergence).
- Result: one bench at one corner is under 60 s for every bench but two. The wake
  bench takes 45 to 66 s (tt 56 s, slow_hot 51 s, fast_hot 55 s, slow_cold 59 and
  45 s, fast_cold 66 and 56 s); its three attempts: xtrtol and noopiter (the corners
  round, 3.5 min to 62 s at slow_cold), chgtol at its default (kept), and a shorter
  run, gear and bypass (not kept). The ac bench with its 50 mismatch samples takes
  63 s at tt and 78 s at slow_cold (one of its simulations 9 s; the bench with
  `--samples 0` 20 s at slow_cold); its three attempts: one operating point a run
  (kept), the operating point's options (noopiter at slow_cold; gminsteps 0, rshunt
  1e12 or 1e9, gmin 1e-10, itl1 300 or 1000 at tt: none faster; gminfactor 2 or 3 cut
  the operating point's Newton iterations by 10 to 16 %, 2171 against 2574 at tt and
  2740 against 3254 at slow_cold, too little to bring the bench under 60 s, not
  kept), nodesets (no change). Both listed (bench_time).
- The whole of `.ci/run` on a clean clone after these changes (empty HOME, CI=true,
  11:13 to 11:19 UTC): 6 min 32 s, both configurations with their faults; every
  figure as before but wake_settle and ready_after_settle, which moved by at most
  1.4 ns (fast_cold, 1.8398 to 1.8412 us).

## Model, logic flow, schematics and datasheet

Runs named "signoff sim BENCH" here are `signoff sim signoff/roubiq.toml BENCH` on
2026-12-25, one at a time (at tt unless a corner is named; seq, reset, flow and
seq_model have no corner).

### Verilog-A model
model/roubiq.va: OTA1's input form vs*tanh(u/vs) (a3 = -1/(3*vs^2)), the biquad as two
integrator nodes, the gain into LPOUT from an ideal source, a wake timer node (t_on).
Parameters from block benches (benches/model.py): f0, q by (6a), (6b) from the lone
cell and the core's passives, C1 and C2 the MIMs plus the lone cell's C_z
(roubiq_meas.blocks, shared with analytic, whose figures are unchanged); gain = Gm1
times out_stage's transresistance (model_out.sp); a3 from a tanh fit of the lone
cell's XP1 over +-60 mV of Z (fit error 0.002 to 0.07 % of full scale); t_on from
cgm_bias with pd_logic (model_ton.sp). model/roubiq_params.csv from
`python3 model/params.py`: f0_err_pct 4.65 (tt), 4.19 (slow_cold), 4.32 (fast_hot),
4.71 (slow_hot), 2.84 (fast_cold), met with 0.29 % left at slow_hot; all of it is
(6a)'s, which leaves out the cells' excess phase. t_on 1.475 us at tt against the wake
bench's clamp_us 1.486 us. model_thd_dbc 4.9 to 18.1 dB under the transistors' lp_thd
(OTA1's third order only).
1. The model's operating point failed Newton and both gmin steppings: the first timer
   charged at a constant rate with a soft top, no conductance at DC. Fix: an RC timer
   in both states, linear in its node; the operating point solves at once.
2. "Unable to find definition of model roubiq_lp" under the bench: run_deck wrote its
   own .spiceinit, which hid signoff's (the osdi line). Fix: run_deck(init=None) for
   the decks that need signoff's init.
3. The macro's AC run under run_deck's own init gave 0.93925 MHz against the ac
   bench's 0.93916 (signoff's init sets the compatibility mode). Fix: signoff's init
   there too; tr_f0 and tr_q now equal the ac bench's.
4. At slow_hot the model's response, fitted with a real pole as the macro's, read
   75.6 kHz at 0.707 rms: the ideal output has no pole, which a free numerator cannot
   tell apart. Fix: the model is fitted without the pole (4.7123 % at slow_hot).
5. make records: a numerical floor at -97 dBc at reltol 1e-7. Fix: reltol 1e-9 and
   trtol 1 (floor -125 dBc).
Fault r_s_short (X2's R_S strapped in the layout script): LVS of a patched copy shows
the one merge; model_f0 27.8 to 28.2 % at the five corners; caught in the sign-off runs.

### wake_seq: logic checks and flow
1. The own bench passed a count of 99 (READY at 10.05 us): its window was 100 to 103
   periods where the architecture states 10.1 to 10.3 us. Fix: 101 to 103 periods
   (signoff sim seq: 0 of 88 checks fail; the patched copy 32, fault count_99).
2. Reset test under Icarus: a clock that starts only after por has fallen leaves READY
   at x and never rising (the RTL's edge-triggered clear never acts without an edge;
   the silicon's clear acts on the level, and por is high until clk is good). No RTL
   change. The case was first left out of the test; it is now its eleventh case, a
   listed miss (reset_listed_misses 2, pending reset_late_clock); reset_failures 0 of
   50 (signoff sim reset). Mutants on a copy: READY ungated 9 failures (fault
   ready_ungated), READY's flop not cleared 12, a one-flop synchroniser 10.
3. First flow run: setup slack -10.89 ns from por to READY: one 10 ns max delay to
   every endpoint took off READY's 20 ns output delay. Fix: 10 ns to the flops' clears,
   30 ns to READY.
4. OpenSTA "object 'NULL' not found" in the flow script's annotation check: an output
   on no net. Fix: such a driver is skipped.
Result (signoff sim flow, 68 and 79 s): 0 DRC violations, setup 8.3054 / 9.3802 ns and
hold 0.6716 / 0.2166 ns at slow / fast (0.2275 ns without the derate), 46 cells; the
flow's `make lvs` stops at conb_1's resistor line in the platform's CDL and is left out.

### Schematics redrawn (S6)
All seven leaf sheets drawn as circuits: supplies as rails, signal left to right, each
mirror as diode and copies on a wired gate line, units as instance arrays, lab_pin only
for supplies, bias lines, switch controls and ports, named internal nets kept by one
lab_wire tag each, the reasons beside the devices (one text for each group of copies).
Sorted plain netlists before and after (continuation lines joined, comments out):
pd_logic the same byte for byte; the others differ only in units renamed by the arrays,
zc_cfta and each variant 30 lines (MB1_k, MT1_k, MT2_k to [k], k = 1..4; MPF_k, MNZ_k,
MNC_k to [k], k = 1..6), out_stage 36 (MN0, MNB2, MN1, MPB, MN2, MP3, MP2, MN3 units;
MP4_1..10, MN4_1..10), cgm_bias 6 (M2A..D to M2[1..4], MN16A/B to MN16[1..2]); with the
renames mapped back, empty. No bench, script or fault names a unit. Checks: core LVS
passes (signoff run signoff/roubiq_core.toml --only lvs, 13:32 UTC); cell, bias,
supply, ac (2 samples) and op at tt print the same figures to the last digit; the
remade no_startup.patch gives start_us 129.0 / 129.1 / 40.0 on a patched copy, as the
old one did.
1. xschem's zoom to fit without a display leaves texts out of the extent: a title above
   the topmost symbol was cut off. Fix: the title below the ports.
2. ImageMagick's dithering made thin wires dashed. Fix: dithering off.
3. The first cgm_bias picture was 418 kB, over 400 kB (its size goes with its text).
   Fix: the repeated output reasons shortened, 3520 px wide: 371 kB.
cgm_bias's old title named an MN11 that the sheet has no device of; it now names MN10,
MN10B.

### Datasheet and its benches
1. noise: `.noise` refused its input source ("has no AC value"). Fix: AC 1 on the
   input source of that deck. Its spectra are plot noise1 (a sweep's totals plot
   becomes current). signoff sim noise: every res_high_po size makes 0.9999 to 1.0000
   of 4kTR; LPOUT 410.65 nV/sqrt(Hz) at 100 kHz, 370.45 uV rms 1 kHz to 1 MHz.
2. seq_model: ngspice 45 has no `pre_osdi` in .spiceinit; `osdi FILE` loads the model.
3. The spectrum plot took all 2049 points of thd.raw, so no bin fell on a harmonic.
   Fix: the first 2048, as thd_post.py.
4. The first clean-clone CI run with these benches (14:02 to 14:09 UTC) ended
   SIGNOFF FAIL on goals: a goal on flow.flow_cells found no figure (goals read row
   figures), and signoff skipped the noise bench, which no row used. Fix: flow_cells a
   project row (at least 1), the resistor check rows res_noise_min / res_noise_max.

### Sign-off run
`.ci/run` on a clean clone of 43bda01 (empty HOME, CI=true, 14:14 to 14:21 UTC, 8
cores): 6 min 56 s; pytest 28 passed; roubiq_core and roubiq SIGNOFF PASS (spec 33 of
33, faults 5 of 5). One bench at one corner: model 17 to 19 s, noise 24 s, seq_model
2 s, reset 2 s, flow 68 to 79 s. Again at 700df10 (14:28 to 14:35 UTC): 7 min 3 s, the
same verdicts and every figure of spec/values.csv the same.
