// roubiq: Verilog-A model of the ROUBIQ macro's LP path, VIN and REF to LPOUT, with its
// power-down pin (architecture, Blocks and ports: roubiq.va). Continuous-time only:
// ddt and internal nodes, no events, so that OpenVAF compiles it correctly and it runs
// in one ngspice transient beside the sequencer's d_cosim devices.
//
// Parameters (from block benches at each corner, model/roubiq_params.csv; the defaults
// are its tt row):
//   f0    natural frequency (Hz), paper's (6a) with the lone cell's Gm and alpha, and
//         C1 and C2 the MIMs plus the lone cell's C_z
//   q     quality factor, paper's (6b) with R + R_src and the same C1 and C2
//   gain  LPOUT/VIN at DC (V/V): Gm1 times the output stage's transresistance
//   a3    OTA1's third-order coefficient (1/V^2): I = Gm*(u + a3*u^3 + ...)
//   t_on  PD's fall to CLAMP's fall (s): where the macro's filter leaves its clamp
//
// Equations:
//   u  = V(vin) - V(ref)
//   y  = vs*tanh(u/vs), vs = sqrt(-1/(3*a3))      (a3 < 0)
//      = u + a3*u^3                               (a3 >= 0; monotonic, never turns over)
//   At 100 kHz the loop forces OTA1's output to carry the LP current, so the LP current
//   is Gm1 times OTA1's transfer of u: the nonlinearity sits at the input, ahead of
//   the filter. The tanh has the same third-order term as the OTA (tanh(x) = x - x^3/3
//   + ...) and compresses a large input as the degenerated pair does, where the
//   cubic u + a3*u^3 with a3 < 0 would turn over above |u| = 1/sqrt(-3*a3) and
//   invert the signal.
//   LP/y = w0^2/(s^2 + s*w0/q + w0^2), w0 = 2*pi*f0, as two integrators:
//     ddt(V(lp))/w0 = V(bp)
//     ddt(V(bp))/w0 = y - V(lp) - V(bp)/q
//   V(lpout) - V(ref) = gain*V(lp), from a low-impedance source.
//
// Power-down: pd high (above ref, as the macro's PD at VDD against REF at VDD/2) turns
// the filter off. An internal timer node tw is charged toward 2 while pd is low, with
// the time constant t_on/ln(2) that brings it from 0 to 1 in t_on, and discharged
// toward 0 in t_off while pd is high (an RC in both states: linear in tw, so the
// operating point solves in one Newton step; a constant rate with a soft top left tw
// without a conductance at DC and the operating point failed every stepping method).
// The filter is on (en near 1) once tw passes 1, that is t_on after pd's fall;
// while off, both states are pulled to zero in 1/(khold*w0), so lpout sits at ref and
// the filter settles from zero once it wakes, as the macro's does from its clamp. Every
// switch is a tanh of a node voltage, with a width a small fraction of its swing.
`include "constants.vams"
`include "disciplines.vams"

module roubiq(vin, ref, pd, lpout);
  inout vin, ref, pd, lpout;
  electrical vin, ref, pd, lpout;
  electrical lp, bp, tw;

  // The tt row of model/roubiq_params.csv.
  parameter real f0 = 982850 from (0:inf);
  parameter real q = 0.7151 from (0:inf);
  parameter real gain = 0.96817;
  parameter real a3 = -1.2178;
  parameter real t_on = 1.4746e-06 from (0:inf);
  // The width of pd's threshold (V, pd against ref), the timer's discharge time (s),
  // the width of its threshold in tw (tw rises through 1 at ln(2)/t_on, so 0.005 is
  // 0.7 % of t_on) and the hold's strength (states pulled to zero in 1/(khold*w0)).
  parameter real vpd_w = 0.05 from (0:inf);
  parameter real t_off = 10e-9 from (0:inf);
  parameter real tw_w = 0.005 from (0:inf);
  parameter real khold = 10.0 from (0:inf);

  real w0, u, y, vs, pdh, en, tau;

  analog begin
    w0 = 2.0*`M_PI*f0;
    u = V(vin, ref);
    if (a3 < 0.0) begin
      vs = sqrt(-1.0/(3.0*a3));
      y = vs*tanh(u/vs);
    end else begin
      y = u + a3*u*u*u;
    end

    // Timer: tau*ddt(tw) = (1 - pdh)*(2 - tw) - pdh*tw*tau/t_off, tw(t_on) = 1 from 0.
    pdh = 0.5*(1.0 + tanh(V(pd, ref)/vpd_w));
    tau = t_on/ln(2.0);
    I(tw) <+ tau*ddt(V(tw)) - (1.0 - pdh)*(2.0 - V(tw)) + pdh*V(tw)*tau/t_off;
    en = 0.5*(1.0 + tanh((V(tw) - 1.0)/tw_w));

    // The biquad's two integrators, held at zero while the filter is off.
    I(lp) <+ ddt(V(lp))/w0 - en*V(bp) + (1.0 - en)*khold*V(lp);
    I(bp) <+ ddt(V(bp))/w0 - en*(y - V(lp) - V(bp)/q) + (1.0 - en)*khold*V(bp);

    V(lpout, ref) <+ gain*V(lp);
  end
endmodule
