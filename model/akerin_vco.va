// Akerin ring, behavioural
`include "disciplines.vams"
`include "constants.vams"

module akerin_vco(vctrl, band2, band1, band0, en, ck);
  input vctrl, band2, band1, band0, en;
  output ck;
  electrical vctrl, band2, band1, band0, en, ck;
  electrical phi;                                   // phase, in cycles (volts = cycles)

  parameter real vdd    = 0.7;                      // logic level of band and en, and output swing [V]
  parameter real vlogic = 0.02 from (0:inf);        // decode softness of the logic inputs [V]
  parameter real kshape = 4.0 from (0:inf);         // output squareness: 4 gives edges of ~10% of a period
  parameter real fmin   = 0.05 from (0:inf);        // floor: the ring never runs backwards [GHz]
  parameter real cphi   = 1e-9 from (0:inf);        // phase capacitor [F]
  parameter real phi0   = 0.25;                     // output phase at t = 0 [cycles], starts high
  parameter integer square = 0 from [0:1];          // 1: square output, each time step lands on an edge
  parameter real tland  = 0.1e-12 from (0:inf);     // landing point past an edge [s]
  parameter real tstep  = 1.0 from (0:inf);         // longest step between edges of the square output [s]

  // control levels of the table [V], ascending
  parameter real v0 = 0.15, v1 = 0.20, v2 = 0.25, v3 = 0.30, v4 = 0.35, v5 = 0.40, v6 = 0.45, v7 = 0.50;
  // band b at level k [GHz]; the flat 1 GHz defaults are placeholders, always overridden
  parameter real f0_0 = 1.0, f0_1 = 1.0, f0_2 = 1.0, f0_3 = 1.0,
                 f0_4 = 1.0, f0_5 = 1.0, f0_6 = 1.0, f0_7 = 1.0;
  parameter real f1_0 = 1.0, f1_1 = 1.0, f1_2 = 1.0, f1_3 = 1.0,
                 f1_4 = 1.0, f1_5 = 1.0, f1_6 = 1.0, f1_7 = 1.0;
  parameter real f2_0 = 1.0, f2_1 = 1.0, f2_2 = 1.0, f2_3 = 1.0,
                 f2_4 = 1.0, f2_5 = 1.0, f2_6 = 1.0, f2_7 = 1.0;
  parameter real f3_0 = 1.0, f3_1 = 1.0, f3_2 = 1.0, f3_3 = 1.0,
                 f3_4 = 1.0, f3_5 = 1.0, f3_6 = 1.0, f3_7 = 1.0;
  parameter real f4_0 = 1.0, f4_1 = 1.0, f4_2 = 1.0, f4_3 = 1.0,
                 f4_4 = 1.0, f4_5 = 1.0, f4_6 = 1.0, f4_7 = 1.0;
  parameter real f5_0 = 1.0, f5_1 = 1.0, f5_2 = 1.0, f5_3 = 1.0,
                 f5_4 = 1.0, f5_5 = 1.0, f5_6 = 1.0, f5_7 = 1.0;
  parameter real f6_0 = 1.0, f6_1 = 1.0, f6_2 = 1.0, f6_3 = 1.0,
                 f6_4 = 1.0, f6_5 = 1.0, f6_6 = 1.0, f6_7 = 1.0;
  parameter real f7_0 = 1.0, f7_1 = 1.0, f7_2 = 1.0, f7_3 = 1.0,
                 f7_4 = 1.0, f7_5 = 1.0, f7_6 = 1.0, f7_7 = 1.0;

  real d2, d1, d0, den, w0, w1, w2, w3, w4, w5, w6, w7;
  real v, vc, h0, h1, h2, h3, h4, h5, h6, h7, f, fb, sb, x, frac, rest;

  analog begin
    // decode band and en
    d2  = 0.5*(1 + tanh((V(band2) - vdd/2)/vlogic));
    d1  = 0.5*(1 + tanh((V(band1) - vdd/2)/vlogic));
    d0  = 0.5*(1 + tanh((V(band0) - vdd/2)/vlogic));
    den = 0.5*(1 + tanh((V(en)    - vdd/2)/vlogic));
    w0 = (1-d2)*(1-d1)*(1-d0);  w1 = (1-d2)*(1-d1)*d0;
    w2 = (1-d2)*d1*(1-d0);      w3 = (1-d2)*d1*d0;
    w4 = d2*(1-d1)*(1-d0);      w5 = d2*(1-d1)*d0;
    w6 = d2*d1*(1-d0);          w7 = d2*d1*d0;

    // clamp to the table, interpolation hats
    v  = V(vctrl);
    vc = min(max(v, v0), v7);
    h0 = max(0, min(1, (v1 - vc)/(v1 - v0)));
    h1 = max(0, min((vc - v0)/(v1 - v0), (v2 - vc)/(v2 - v1)));
    h2 = max(0, min((vc - v1)/(v2 - v1), (v3 - vc)/(v3 - v2)));
    h3 = max(0, min((vc - v2)/(v3 - v2), (v4 - vc)/(v4 - v3)));
    h4 = max(0, min((vc - v3)/(v4 - v3), (v5 - vc)/(v5 - v4)));
    h5 = max(0, min((vc - v4)/(v5 - v4), (v6 - vc)/(v6 - v5)));
    h6 = max(0, min((vc - v5)/(v6 - v5), (v7 - vc)/(v7 - v6)));
    h7 = max(0, min(1, (vc - v6)/(v7 - v6)));

    // blend the bands' curves
    fb = w0*(f0_0*h0 + f0_1*h1 + f0_2*h2 + f0_3*h3 + f0_4*h4 + f0_5*h5 + f0_6*h6 + f0_7*h7)
       + w1*(f1_0*h0 + f1_1*h1 + f1_2*h2 + f1_3*h3 + f1_4*h4 + f1_5*h5 + f1_6*h6 + f1_7*h7)
       + w2*(f2_0*h0 + f2_1*h1 + f2_2*h2 + f2_3*h3 + f2_4*h4 + f2_5*h5 + f2_6*h6 + f2_7*h7)
       + w3*(f3_0*h0 + f3_1*h1 + f3_2*h2 + f3_3*h3 + f3_4*h4 + f3_5*h5 + f3_6*h6 + f3_7*h7)
       + w4*(f4_0*h0 + f4_1*h1 + f4_2*h2 + f4_3*h3 + f4_4*h4 + f4_5*h5 + f4_6*h6 + f4_7*h7)
       + w5*(f5_0*h0 + f5_1*h1 + f5_2*h2 + f5_3*h3 + f5_4*h4 + f5_5*h5 + f5_6*h6 + f5_7*h7)
       + w6*(f6_0*h0 + f6_1*h1 + f6_2*h2 + f6_3*h3 + f6_4*h4 + f6_5*h5 + f6_6*h6 + f6_7*h7)
       + w7*(f7_0*h0 + f7_1*h1 + f7_2*h2 + f7_3*h3 + f7_4*h4 + f7_5*h5 + f7_6*h6 + f7_7*h7);

    // end slope beyond the table
    sb = (v < v0) ? (w0*(f0_1 - f0_0) + w1*(f1_1 - f1_0) + w2*(f2_1 - f2_0) + w3*(f3_1 - f3_0)
                   + w4*(f4_1 - f4_0) + w5*(f5_1 - f5_0) + w6*(f6_1 - f6_0) + w7*(f7_1 - f7_0))/(v1 - v0)
                  : (w0*(f0_7 - f0_6) + w1*(f1_7 - f1_6) + w2*(f2_7 - f2_6) + w3*(f3_7 - f3_6)
                   + w4*(f4_7 - f4_6) + w5*(f5_7 - f5_6) + w6*(f6_7 - f6_6) + w7*(f7_7 - f7_6))/(v7 - v6);
    f = max(fb + sb*(v - vc), fmin) * den;           // GHz

    // integrate phase, in cycles
    I(phi) <+ cphi*ddt(V(phi)) - cphi*1e9*f;

    // The square output has no edge of its own for the step control to find, so the step is bound to
    // end tland past the next edge, which puts a bridge's edge within tland of its time. The time to
    // the edge is cut into equal steps of at most tstep: a bound that shrank from one point to the
    // next would make ngspice reject the point.
    if (square) begin
      x = V(phi) + phi0;
      frac = x - floor(x);
      V(ck) <+ (frac < 0.5) ? vdd : 0.0;
      if (f > 1e-3) begin
        rest = ((frac < 0.5) ? 0.5 - frac : 1.0 - frac)/(1e9*f);
        $bound_step(rest/max(1.0, -floor(0.01 - rest/tstep)) + tland);
      end
    end else
      V(ck) <+ vdd/2*(1 + tanh(kshape*sin(`M_TWO_PI*(V(phi) + phi0))));
  end
endmodule
