// A stand-in of the fitted model with the agreed ports: 50 ohm pads to an internal common-mode
// node, an ideal gain and tanh, no poles. With the stand-in fit (gain 0.9, vsat 0.8) the levels
// are 0.9 * 0.8 tanh(x/0.8), x = +-0.5, +-1/6 V.
`include "disciplines.vams"
module imapi(padp, padn, outp, outn, vss);
  inout padp, padn, outp, outn, vss;
  electrical padp, padn, outp, outn, vss, cm;
  parameter real gain = 1;
  parameter real vsat = 1;
  analog begin
    I(padp, cm) <+ V(padp, cm) / 50;
    I(padn, cm) <+ V(padn, cm) / 50;
    I(cm, vss) <+ V(cm, vss) - 0.7;
    V(outp, vss) <+ 0.5 + gain * vsat * tanh(V(padp, padn) / vsat) / 2;
    V(outn, vss) <+ 0.5 - gain * vsat * tanh(V(padp, padn) / vsat) / 2;
  end
endmodule
