// Behavioural model of the differential 28 GHz LNA, fitted per corner by the model bench.

`include "constants.vams"
`include "disciplines.vams"

module lna(inp, inn, outp, outn, gnd);
  inout inp, inn, outp, outn, gnd;
  electrical inp, inn, outp, outn, gnd;

  // INTERNAL NODES
  // Branch currents are carried as voltages r0*i, so that they have the size of the signal.
  electrical ii1, ci1, ii2, ci2;        // input branches
  electrical io1, co1, io2, co2;        // output branches
  electrical x;                         // input voltage plus its noise
  electrical b1, l1, b2, l2, b3, l3;    // band-pass resonators
  electrical ap;                        // all-pass

  // INPUT ADMITTANCE
  // Yin = gin + s cin + sum of two series R-L-C branches
  parameter real gin = 1e-6 from [0:inf);
  parameter real cin = 1e-15 from [0:inf);
  parameter real ri1 = 100 from (0:inf);
  parameter real li1 = 1e-9 from (0:inf);
  parameter real ci1v = 30e-15 from (0:inf);
  parameter real ri2 = 100 from (0:inf);
  parameter real li2 = 1e-9 from (0:inf);
  parameter real ci2v = 30e-15 from (0:inf);

  // OUTPUT ADMITTANCE
  parameter real gout = 1e-6 from [0:inf);
  parameter real cout = 1e-15 from [0:inf);
  parameter real ro1 = 100 from (0:inf);
  parameter real lo1 = 1e-9 from (0:inf);
  parameter real co1v = 30e-15 from (0:inf);
  parameter real ro2 = 100 from (0:inf);
  parameter real lo2 = 1e-9 from (0:inf);
  parameter real co2v = 30e-15 from (0:inf);

  // TRANSFER
  // Y21 = -gm * H1 H2 H3 * (1 - s tap)/(1 + s tap), each Hk a unit-peak band-pass.
  // Ports and transfer are fitted from 20 to 36 GHz and mean nothing outside that band.
  parameter real gm = 0.1;
  parameter real f1 = 24e9 from (0:inf);
  parameter real q1 = 3 from (0:inf);
  parameter real f2 = 27e9 from (0:inf);
  parameter real q2 = 3 from (0:inf);
  parameter real f3 = 31e9 from (0:inf);
  parameter real q3 = 3 from (0:inf);
  parameter real tap = 0 from [0:inf);

  // NOISE
  // Input-referred noise voltage density, V^2/Hz, white.
  parameter real vn2 = 0 from [0:inf);

  // NONLINEARITY
  // u = alpha vsat1 tanh(v/vsat1) + (1 - alpha) vsat2 tanh(v/vsat2) = v + a3 v^3 + ...
  // with a3 = -(alpha/vsat1^2 + (1 - alpha)/vsat2^2)/3, which gives vsat1 from a3 and vsat2.
  // The fit takes a3 from a low-drive two-tone run on the transistors and vsat2 from their
  // input 1 dB compression point. The small early share carries most of a3 and levels off
  // 0.72 dB down, and the late share sets P1dB. Rising and bounded by alpha vsat1 + (1 - alpha)
  // vsat2 for any input. Valid from 20 to 36 GHz, with compression matched at 28 GHz.
  // The curve has no memory. a3 is fitted to tones 1 GHz apart and vsat2 to a drive held 4 ns,
  // after the amplifier's bias has followed it (2 to 4 ns). So the IIP3 figure holds for tones
  // near 1 GHz apart, the only spacing checked, and the compression for envelopes slower than
  // the bias. Under about 0.5 GHz the beat is as slow as the bias and the transistors' IM3 may
  // differ, and in the first nanoseconds of a burst the transistors compress earlier.
  parameter real a3 = -1 from (-inf:0);
  parameter real alpha = 0.08 from (0:1);
  parameter real vsat2 = 1 from (0:inf);

  // COMMON MODE
  // The model is differential only; rcm holds each pin at DC.
  parameter real rcm = 1e6 from (0:inf);

  real r0, vin, vout, vsat1, v, u, w1, w2, w3, y;

  analog begin
    r0 = 100.0;
    vin = V(inp, inn);
    vout = V(outp, outn);
    // the fit keeps vsat2 above sqrt((1 - alpha)/(-3 a3)), so the root is real
    vsat1 = sqrt(alpha / (-3.0 * a3 - (1.0 - alpha) / (vsat2 * vsat2)));
    w1 = 2 * `M_PI * f1;
    w2 = 2 * `M_PI * f2;
    w3 = 2 * `M_PI * f3;

    // PINS TO GROUND
    I(inp, gnd) <+ V(inp, gnd) / rcm;
    I(inn, gnd) <+ V(inn, gnd) / rcm;
    I(outp, gnd) <+ V(outp, gnd) / rcm;
    I(outn, gnd) <+ V(outn, gnd) / rcm;

    // INPUT PORT
    // i = (vin - vc) / (r + s l),  c dvc/dt = i
    I(inp, inn) <+ gin * vin + cin * ddt(vin) + V(ii1, gnd) / r0 + V(ii2, gnd) / r0;
    I(ii1, gnd) <+ (ri1 * V(ii1, gnd) / r0 + li1 / r0 * ddt(V(ii1, gnd)) + V(ci1, gnd) - vin) / r0;
    I(ci1, gnd) <+ ci1v * ddt(V(ci1, gnd)) - V(ii1, gnd) / r0;
    I(ii2, gnd) <+ (ri2 * V(ii2, gnd) / r0 + li2 / r0 * ddt(V(ii2, gnd)) + V(ci2, gnd) - vin) / r0;
    I(ci2, gnd) <+ ci2v * ddt(V(ci2, gnd)) - V(ii2, gnd) / r0;

    // INPUT NOISE
    // v(x) = vin + vn
    I(x, gnd) <+ V(x, gnd) - vin;
    I(x, gnd) <+ white_noise(vn2, "input");

    // TWO TANH
    // v read once: with V(x, gnd) in both terms, OpenVAF's build passed no signal.
    v = V(x, gnd);
    u = alpha * vsat1 * tanh(v / vsat1) + (1.0 - alpha) * vsat2 * tanh(v / vsat2);

    // BAND-PASS CHAIN
    // Each stage is a parallel RLC of R = 1 ohm, C = q/w, L = 1/(q w), fed by a current.
    I(b1, gnd) <+ -u + V(b1, gnd) + q1 / w1 * ddt(V(b1, gnd)) + V(l1, gnd);
    I(l1, gnd) <+ ddt(V(l1, gnd)) / (q1 * w1) - V(b1, gnd);
    I(b2, gnd) <+ -V(b1, gnd) + V(b2, gnd) + q2 / w2 * ddt(V(b2, gnd)) + V(l2, gnd);
    I(l2, gnd) <+ ddt(V(l2, gnd)) / (q2 * w2) - V(b2, gnd);
    I(b3, gnd) <+ -V(b2, gnd) + V(b3, gnd) + q3 / w3 * ddt(V(b3, gnd)) + V(l3, gnd);
    I(l3, gnd) <+ ddt(V(l3, gnd)) / (q3 * w3) - V(b3, gnd);

    // ALL-PASS
    // y = (1 - s tap)/(1 + s tap) of b3, sets the phase at 28 GHz
    I(ap, gnd) <+ V(ap, gnd) + tap * ddt(V(ap, gnd)) - V(b3, gnd);
    y = 2 * V(ap, gnd) - V(b3, gnd);

    // OUTPUT PORT
    I(outp, outn) <+ -gm * y + gout * vout + cout * ddt(vout) + V(io1, gnd) / r0 + V(io2, gnd) / r0;
    I(io1, gnd) <+ (ro1 * V(io1, gnd) / r0 + lo1 / r0 * ddt(V(io1, gnd)) + V(co1, gnd) - vout) / r0;
    I(co1, gnd) <+ co1v * ddt(V(co1, gnd)) - V(io1, gnd) / r0;
    I(io2, gnd) <+ (ro2 * V(io2, gnd) / r0 + lo2 / r0 * ddt(V(io2, gnd)) + V(co2, gnd) - vout) / r0;
    I(co2, gnd) <+ co2v * ddt(V(co2, gnd)) - V(io2, gnd) / r0;
  end
endmodule
