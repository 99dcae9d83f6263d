// imapi: behavioural model of the receive input, pads to follower outputs.
// Continuous time only: each pole is ddt on an internal node (OpenVAF).
//
//   pads:   I(padp,cm) = V(padp,cm)/rin,  I(padn,cm) = V(padn,cm)/rin,  V(cm) = vcm
//   input:  x = V(padp,padn)                     (= V_a from matched 50 ohm sources)
//   limit:  u = x * (tanh(w)/w)^(1/nk),  w = (abs(x)/vlim)^nk
//           (a tanh with a knee order: nk = 1 is vlim tanh(x/vlim); a larger nk, a sharper knee)
//   poles:  n_k + tau_k * dn_k/dt = n_(k-1),     n_0 = gain * u,  tau_k = 1/(2 pi fp_k)
//   slew:   the last pole's rate limited to sr:  dn_3/dt = sr tanh((n_2 - n_3)/(sr tau_3))
//           (the followers' sinks into their loads on the falling edge)
//   corner: y = n_3 - l,  l + tau_hp * dl/dt = n_3   (the gates' and followers' coupling high-passes as one)
//   out:    V(outp) = vocm + y/2,  V(outn) = vocm - y/2   (ideal: the 100 fF loads are in the fit)
//
// Defaults: the tt fit (model/imapi_tt.mod, make model at commit a1703e7).
`include "constants.vams"
`include "disciplines.vams"

module imapi(padp, padn, outp, outn, vss);
    inout padp, padn, outp, outn, vss;
    electrical padp, padn, outp, outn, vss;
    electrical cm, n1, n2, n3, nl;

    parameter real rin  = 50.0 from (0:inf);   // termination, each pad to cm (ohm)
    parameter real vcm  = 0.7308 from [0:inf);   // input common mode (V)
    parameter real gain = 1.228 from (0:inf);   // small-signal V(outp,outn)/V(padp,padn), mid band
    parameter real vlim = 0.7682 from (0:inf);   // tanh limit, input-referred (V)
    parameter real nk   = 1.147 from [1:4];     // knee order of the tanh
    parameter real fp1  = 1.793e+10 from (0:inf);   // real poles (Hz)
    parameter real fp2  = 1.793e+10 from (0:inf);
    parameter real fp3  = 1.793e+10 from (0:inf);
    parameter real fhp  = 1.339e+05 from (0:inf);   // coupling corner (Hz)
    parameter real sr   = 1.48843e+10 from (0:inf);   // slew rate of V(outp,outn) (V/s)
    parameter real vocm = 0.5464 from (-inf:inf); // output common mode (V)

    real x, w, r, u, tau1, tau2, tau3, tauhp, y;

    analog begin
        tau1  = 1.0 / (`M_TWO_PI * fp1);
        tau2  = 1.0 / (`M_TWO_PI * fp2);
        tau3  = 1.0 / (`M_TWO_PI * fp3);
        tauhp = 1.0 / (`M_TWO_PI * fhp);

        // 50 ohm terminations to a held common mode
        I(padp, cm) <+ V(padp, cm) / rin;
        I(padn, cm) <+ V(padn, cm) / rin;
        V(cm, vss)  <+ vcm;

        // compression, then gain
        x = V(padp, padn);
        w = pow(abs(x) / vlim, nk);
        if (w > 1e-6)
            r = tanh(w) / w;
        else
            r = 1.0 - w * w / 3.0;      // tanh(w)/w near 0, without 0/0
        u = x * pow(r, 1.0 / nk);

        // three real poles: unit conductance, capacitance tau (node voltage = signal)
        I(n1, vss) <+ V(n1, vss) - gain * u;
        I(n1, vss) <+ ddt(tau1 * V(n1, vss));
        I(n2, vss) <+ V(n2, vss) - V(n1, vss);
        I(n2, vss) <+ ddt(tau2 * V(n2, vss));
        I(n3, vss) <+ -sr * tau3 * tanh((V(n2, vss) - V(n3, vss)) / (sr * tau3));
        I(n3, vss) <+ ddt(tau3 * V(n3, vss));

        // high-pass as the signal less its low-pass
        I(nl, vss) <+ V(nl, vss) - V(n3, vss);
        I(nl, vss) <+ ddt(tauhp * V(nl, vss));
        y = V(n3, vss) - V(nl, vss);

        V(outp, vss) <+ vocm + 0.5 * y;
        V(outn, vss) <+ vocm - 0.5 * y;
    end
endmodule
