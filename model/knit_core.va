// The CSA and its constant-current discharge, as the core reads on paper.

`include "disciplines.vams"

module knit_core_model(IN, INA, OUT, VREST, IDIS, VTOP, HOLD, LCOMP, LHOLD, POR, VBP, VBPC, VBN, VBNC, VDDA, VSSA);
  inout IN, INA, OUT, VREST, IDIS, VTOP, HOLD, LCOMP, LHOLD, POR, VBP, VBPC, VBN, VBNC, VDDA, VSSA;
  electrical IN, INA, OUT, VREST, IDIS, VTOP, HOLD, LCOMP, LHOLD, POR, VBP, VBPC, VBN, VBNC, VDDA, VSSA;
  electrical U, W, R, L;

  // CHARGE AND DISCHARGE
  parameter real id = 50e-9 from (0:inf);       // discharge current, A
  parameter real cf = 125e-15 from (0:inf);     // effective feedback capacitance, F
  parameter real eta = 0.95 from (0:inf);       // charge into Cf over charge into IN
  parameter real a = 0.03 from (0:inf);         // knee of M1's turn-off, V

  // HOLD
  parameter real shold = 0.01 from (0:inf);     // width of the logic pins' switching about half the supply, V
  parameter real qhold = 0 from [0:inf);        // charge that M1 and its switch pass into IN once HOLD opens, C
  parameter real thold = 5e-9 from (0:inf);     // time in which they pass it, s

  // LEAKAGE
  parameter real il = 0 from [0:inf);           // the strip's DC leakage into IN, A
  parameter real tl = 4e-6 from (0:inf);        // the leakage loop's time constant, 1/(2 pi 40 kHz), s

  // LEVELS
  parameter real vrest = 0.8;                   // OUT at rest, V
  parameter real vtop = 0.8;                    // top of the threshold resistor, V
  parameter real vin = 0.4;                     // the virtual ground, V
  parameter real vfloor = 0.3;                  // lowest OUT, V
  parameter real sfloor = 0.01 from (0:inf);    // softness of the floor, V

  // RISE AND PORTS
  parameter real tau = 10e-9 from (0:inf);      // single-pole rise, s
  parameter real rin = 10 from (0:inf);         // virtual ground's resistance, small against the strip
  parameter real rout = 100 from (0:inf);
  parameter real rtop = 100 from (0:inf);
  parameter real ridis = 1e6 from (0:inf);      // keeps the bias's IDIS copy out of its rail

  real iin, x, k, h, ihold, z, target, run, reset, sink;

  // a logic pin's level, 0 to 1, through a smooth step about half the supply
  analog function real level;
    input v, vdd, width;
    real v, vdd, width;
    begin
      level = 0.5 * (1 + tanh((v - 0.5 * vdd) / (2 * width)));
    end
  endfunction

  analog begin
    iin = V(IN, VSSA) / rin - vin / rin;
    I(IN, VSSA) <+ iin;

    // KNEE: k(x) = 1 - exp(-x/a) below the rest, continued by its tangent above it
    x = vrest - V(W, VSSA);
    if (x >= 0)
      k = 1 - exp(-x / a);
    else
      k = x / a;

    // LOGIC PINS
    // They are read through a smooth step, not an if, so the equations stay continuous as the
    // model must. They swing rail to rail in ~0.1 ns, so the step's width adds no delay.
    h = level(V(HOLD, VSSA), V(VDDA, VSSA), shold);
    reset = 1 - level(V(LCOMP, VSSA), V(VDDA, VSSA), shold) * (1 - level(V(POR, VSSA), V(VDDA, VSSA), shold));
    run = (1 - reset) * (1 - level(V(LHOLD, VSSA), V(VDDA, VSSA), shold));

    // LEAKAGE SINK: tl dS/dt = ID k(x) while the loop runs, tl dS/dt = -S in reset (LCOMP low or POR)
    // S, V(L) ID, is sunk on top of ID. The loop settles where M1 carries ID on OUT's rest (vrest,
    // fitted with the core's loop running, so on VTOP), so S is the leakage, and LHOLD holds it
    // through a pulse. In reset M1 carries ID - IL at rest. The 1e-12 term keeps a held S defined
    // at DC and lets it drift by 1e-6 of itself in tl.
    I(L, VSSA) <+ 1e-6 * (tl * ddt(V(L, VSSA)) - run * k + reset * V(L, VSSA)) + 1e-12 * V(L, VSSA);
    sink = id * V(L, VSSA);

    // HOLD: M1's share of ID, 1 - k, is cut while HOLD is high
    k = h + (1 - h) * k;

    // The switch's channel and M1's source still pass qhold into IN once HOLD opens. R lags h by
    // thold, and i_hold = qhold h dR/dt is zero at DC and while HOLD closes, when h is already 0.
    I(R, VSSA) <+ (V(R, VSSA) - h) * 1e-6 + thold * 1e-6 * ddt(V(R, VSSA));
    ihold = qhold * h * ddt(V(R, VSSA));

    // Cf dV/dt = -eta i_in - IL + S - i_hold + ID k(VREST - V), on U scaled to volts
    I(U, VSSA) <+ cf * ddt(V(U, VSSA)) + eta * iin + il - sink + ihold - id * k;

    // SOFT FLOOR, THEN THE RISE'S POLE
    z = (V(U, VSSA) - vfloor) / sfloor;
    target = vfloor + sfloor * (max(z, 0) + ln(1 + exp(-abs(z))));
    I(W, VSSA) <+ (V(W, VSSA) - target) * 1e-6 + tau * 1e-6 * ddt(V(W, VSSA));

    I(OUT, VSSA) <+ (V(OUT, VSSA) - V(W, VSSA)) / rout;
    I(VTOP, VSSA) <+ (V(VTOP, VSSA) - vtop) / rtop;
    I(IDIS, VSSA) <+ V(IDIS, VSSA) / ridis;
  end
endmodule
