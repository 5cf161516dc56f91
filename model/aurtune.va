// aurtune behavioural model: the plus-type CCCII+ biquad and its code law

`include "constants.vams"
`include "disciplines.vams"

// smooth logic threshold of a control pin
`define LEVEL(v) (0.5 * (1.0 + tanh(((v) - vth) / vslope)))

module aurtune_biquad(iin, n1, lp, bp, hp, c0, c1, c2, c3, c4, c5, c6, bw0, bw1, half, done);
  inout iin, n1, lp, bp, hp;
  input c0, c1, c2, c3, c4, c5, c6, bw0, bw1, half, done;
  electrical iin, n1, lp, bp, hp, c0, c1, c2, c3, c4, c5, c6, bw0, bw1, half, done;
  electrical n2, nx, n3, y2, y5, x1, x2, x3, x4, x5, xin, z1, z2, z3, z4, z5, zin, hpass;

  // Defaults are the fit at tt. Each law below is in L = ln(Io/2 uA) unless it says otherwise.

  // code law: Io1 = iu1*(64 + CODE + halfstep*HALF), Io2 = ratio2*Io1, Io3 = ratio3*Io1,
  // Io4 = ratio4*Io1*(1 + BW)/2
  parameter real iu1 = 15.61e-9 from (0:inf);
  parameter real halfstep = 0.499 from [0:1];
  parameter real ratio2 = 4.0 from (0:inf);
  parameter real ratio3 = 4.0 from (0:inf);
  parameter real ratio4 = 1.0 from (0:inf);
  parameter real io5 = 19.85e-6 from (0:inf);
  parameter real io_in = 3.97e-6 from (0:inf);

  // Rx*Io = (rx0 + rx1*L + rx2*L^2)*T/tfit, with T and tfit the simulation and fit temperatures
  parameter real rx0 = 17.03e-3 from (0:inf);
  parameter real rx1 = 1.41e-3;
  parameter real rx2 = 0.257e-3;
  parameter real tfit = 27.0;

  // X law skew = skew0 + skew1*L + skew2*L^2, current gain alpha + alpha1*L
  parameter real skew0 = -0.327 from (-1:1);
  parameter real skew1 = -0.0907;
  parameter real skew2 = -0.0127;
  parameter real alpha = 0.9789 from (0:2);
  parameter real alpha1 = 0.53e-3;

  // lags t(2 uA)*(Io/2 uA)^-p: X impedance, X to Z, Y to X
  parameter real tx = 0.104e-9 from [0:inf);
  parameter real px = 0.594;
  parameter real txz = 1.199e-9 from [0:inf);
  parameter real pxz = 0.631;
  parameter real tyx = 0.379e-9 from [0:inf);
  parameter real pyx = 0.915;

  // DC currents into Y (yoff0 + yoff1*L + yoff2*L^2) and Z (zoff0 + zoff1*L) over Io, with no X current
  parameter real yoff0 = 0.0155;
  parameter real yoff1 = -0.01074;
  parameter real yoff2 = -0.26e-3;
  parameter real zoff0 = 6.57e-3;
  parameter real zoff1 = 4.64e-3;

  // Y conductances times Rx, Z early voltage, terminal capacitances (cy + cy1*L to ground, cyx Y to X)
  parameter real ky = 2.20e-3;
  parameter real kyx = -0.933e-3;
  parameter real vearly = 107.8 from (0:inf);
  parameter real cy = 80.9e-15 from [0:inf);
  parameter real cy1 = 6.28e-15;
  parameter real cyx = -43.4e-15;
  parameter real cz = 9.39e-15 from [0:inf);
  // grounded capacitance on X, the well of the loop pair's X-side device
  parameter real cx = 0 from [0:inf);

  // integrating capacitors and the nx wire, wire loads included
  parameter real cap1 = 35.54e-12 from (0:inf);
  parameter real cap2 = 3.874e-12 from (0:inf);
  parameter real cap3 = 8.893e-12 from (0:inf);
  parameter real cnx = 10e-15 from [0:inf);

  // input highpass: corner and the share of DC it leaks
  parameter real fhp = 100e3 from (0:inf);
  parameter real leak = 0.0;

  parameter real vref = 1.411;
  parameter real vth = 0.6;
  parameter real vslope = 0.02 from (0:inf);

  real code, bw, io1, io2, io3, io4, scale;
  real r1, r2, r3, r4, r5, rin;

  analog function real law;
    input io, k0, k1, k2;
    real io, k0, k1, k2, l;
    begin
      l = ln(io / 2e-6);
      law = k0 + k1 * l + k2 * l * l;
    end
  endfunction

  // Rx*Io of a cell
  analog function real rxio;
    input io, scale, a0, a1, a2;
    real io, scale, a0, a1, a2;
    begin
      rxio = law(io, a0, a1, a2) * scale;
    end
  endfunction

  // X current for Vx - Vy across the cell, u = (Vx - Vy)/(2*Rx*Io):
  //   Ix = Io*(exp((1 + skew)*u) - exp(-(1 - skew)*u))
  // The npn13G2 side of the loop follows VT and the PMOS side n*VT, so Rx falls as DC current leaves X
  // (skew < 0), and skew = 0 is the sinh law. Beyond |u| = 4 the law goes on as a straight line, so
  // Newton steps from a far start stay finite.
  analog function real xcurrent;
    input v, io, vt, skew;
    real v, io, vt, skew, u, a, b, bound;
    begin
      u = v / (2.0 * vt);
      a = 1.0 + max(min(skew, 0.9), -0.9);
      b = 2.0 - a;
      bound = max(min(u, 4.0), -4.0);
      xcurrent = io * (exp(a * bound) - exp(-b * bound) + (a * exp(a * bound) + b * exp(-b * bound)) * (u - bound));
    end
  endfunction

  analog function real lag;
    input io, t2u, p;
    real io, t2u, p;
    begin
      lag = t2u * pow(io / 2e-6, -p);
    end
  endfunction

  analog begin
    // code law
    code = `LEVEL(V(c0)) + 2 * `LEVEL(V(c1)) + 4 * `LEVEL(V(c2)) + 8 * `LEVEL(V(c3))
         + 16 * `LEVEL(V(c4)) + 32 * `LEVEL(V(c5)) + 64 * `LEVEL(V(c6));
    bw = `LEVEL(V(bw0)) + 2 * `LEVEL(V(bw1));
    io1 = iu1 * (64 + code + halfstep * `LEVEL(V(half)));
    io2 = ratio2 * io1;
    io3 = ratio3 * io1;
    io4 = ratio4 * io1 * (1 + bw) / 2;
    scale = $temperature / (tfit + `P_CELSIUS0);
    r1 = rxio(io1, scale, rx0, rx1, rx2);
    r2 = rxio(io2, scale, rx0, rx1, rx2);
    r3 = rxio(io3, scale, rx0, rx1, rx2);
    r4 = rxio(io4, scale, rx0, rx1, rx2);
    r5 = rxio(io5, scale, rx0, rx1, rx2);
    rin = rxio(io_in, scale, rx0, rx1, rx2);

    // Y to X lags of the two cells whose Y moves: Vy' = Vy/(1 + s*tyx)
    I(y2) <+ V(y2) - V(n2) + ddt(lag(io2, tyx, pyx) * V(y2));
    I(y5) <+ V(y5) - V(n1) + ddt(lag(io5, tyx, pyx) * V(y5));

    // X currents behind the X impedance lag, Ix/(1 + s*tx), carried as microamps on unit conductances
    // The lag is the inductive part of the X impedance, which outweighs the terminal's own capacitance.
    I(x1) <+ V(x1) - 1e6 * xcurrent(V(n1) - vref, io1, r1, law(io1, skew0, skew1, skew2)) + ddt(lag(io1, tx, px) * V(x1));
    I(x2) <+ V(x2) - 1e6 * xcurrent(V(nx) - V(y2), io2, r2, law(io2, skew0, skew1, skew2)) + ddt(lag(io2, tx, px) * V(x2));
    I(x3) <+ V(x3) - 1e6 * xcurrent(V(nx) - vref, io3, r3, law(io3, skew0, skew1, skew2)) + ddt(lag(io3, tx, px) * V(x3));
    I(x4) <+ V(x4) - 1e6 * xcurrent(V(n1) - vref, io4, r4, law(io4, skew0, skew1, skew2)) + ddt(lag(io4, tx, px) * V(x4));
    I(x5) <+ V(x5) - 1e6 * xcurrent(V(n3) - V(y5), io5, r5, law(io5, skew0, skew1, skew2)) + ddt(lag(io5, tx, px) * V(x5));
    I(xin) <+ V(xin) - 1e6 * xcurrent(V(iin) - vref, io_in, rin, law(io_in, skew0, skew1, skew2))
              + ddt(lag(io_in, tx, px) * V(xin));

    // Z currents, alpha*Ix/(1 + s*txz)
    I(z1) <+ V(z1) - law(io1, alpha, alpha1, 0) * V(x1) + ddt(lag(io1, txz, pxz) * V(z1));
    I(z2) <+ V(z2) - law(io2, alpha, alpha1, 0) * V(x2) + ddt(lag(io2, txz, pxz) * V(z2));
    I(z3) <+ V(z3) - law(io3, alpha, alpha1, 0) * V(x3) + ddt(lag(io3, txz, pxz) * V(z3));
    I(z4) <+ V(z4) - law(io4, alpha, alpha1, 0) * V(x4) + ddt(lag(io4, txz, pxz) * V(z4));
    I(z5) <+ V(z5) - law(io5, alpha, alpha1, 0) * V(x5) + ddt(lag(io5, txz, pxz) * V(z5));
    I(zin) <+ V(zin) - law(io_in, alpha, alpha1, 0) * V(xin) + ddt(lag(io_in, txz, pxz) * V(zin));

    // input cell and highpass, into n1 only after calibration
    I(iin) <+ 1e-6 * V(xin) + ddt(cx * V(iin));
    I(hpass) <+ V(hpass) - V(zin) + ddt(V(hpass) / (2 * `M_PI * fhp));
    I(n1) <+ -1e-6 * `LEVEL(V(done)) * (V(zin) - (1 - leak) * V(hpass));

    // n1: C1, X of c1 and c4, Z of c2, Y of c5
    I(n1) <+ 1e-6 * (V(x1) + V(x4) + V(z2)) + ddt((cap1 + 2 * cx) * V(n1));
    I(n1) <+ law(io2, zoff0, zoff1, 0) * io2 + (V(n1) - vref) * io2 / vearly + ddt(cz * V(n1));
    I(n1) <+ law(io5, yoff0, yoff1, yoff2) * io5 + (ky * (V(n1) - vref) + kyx * (V(n3) - vref)) * io5 / r5;
    I(n1) <+ ddt(max(law(io5, cy, cy1, 0), 0) * V(n1) + cyx * V(n3));

    // n2: C2, Z of c1, Y of c2
    I(n2) <+ 1e-6 * V(z1) + ddt(cap2 * V(n2));
    I(n2) <+ law(io1, zoff0, zoff1, 0) * io1 + (V(n2) - vref) * io1 / vearly + ddt(cz * V(n2));
    I(n2) <+ law(io2, yoff0, yoff1, yoff2) * io2 + (ky * (V(n2) - vref) + kyx * (V(nx) - vref)) * io2 / r2;
    I(n2) <+ ddt(max(law(io2, cy, cy1, 0), 0) * V(n2) + cyx * V(nx));

    // nx and n3
    I(nx) <+ 1e-6 * (V(x2) + V(x3)) + ddt((cnx + 2 * cx) * V(nx));
    I(n3) <+ 1e-6 * V(x5) + ddt((cap3 + cx) * V(n3));

    // outputs, current into the Z terminals
    I(lp) <+ 1e-6 * V(z3) + law(io3, zoff0, zoff1, 0) * io3 + (V(lp) - vref) * io3 / vearly + ddt(cz * V(lp));
    I(bp) <+ 1e-6 * V(z4) + law(io4, zoff0, zoff1, 0) * io4 + (V(bp) - vref) * io4 / vearly + ddt(cz * V(bp));
    I(hp) <+ 1e-6 * V(z5) + law(io5, zoff0, zoff1, 0) * io5 + (V(hp) - vref) * io5 / vearly + ddt(cz * V(hp));
  end
endmodule
