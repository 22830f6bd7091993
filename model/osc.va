// nagare-spread loop model: the LC oscillator (osc_core + coil) as its phase.
//
// Frequency law, from C = C0 + sum_i b_i*Cu_i + Cvar(vctrl) in f = 1/(2*pi*sqrt(L*C)):
//     1/f^2 = a + sum_i bk_i*b_i + G(vctrl)
// a, bk0..bk5 and the table g00..g12 (G at vctrl = 0.30, 0.35, ..., 0.90 V) are fitted per corner
// by model/fit.py from the oscillator bench. G is interpolated linearly between its points and never
// extrapolated: outside 0.30..0.90 V vctrl is clamped, and the node `flag` carries the volts by which
// vctrl left the table (zero inside it), so that a run which leaned on a clamp can be refused.
//
// Continuous-time only: the phase (in cycles) is idt of f; the outputs are smooth functions of it
// (no cross, timer, transition, idtmod or absdelay, which OpenVAF compiles wrongly).
//
// A bank bit's weight settles first order with its own time constant tb0..tb5, so that the running
// tank's frequency comes within 1 MHz of its settled value a fixed time after the bit changes (the
// oscillator bench's bank_settle_ns); tb = 0 makes the bit act at once.
//
// Start-up: the normalised amplitude u grows logistically with time constant tau while en is high,
//     tau * du/dt = e*u*(1 - u) - (1 - e)*u + useed,
// and decays with tau when en is low; useed keeps u off zero as a cold tank's noise would.
//
// Ports: outp, outn     tank, vcm +- (vpk/2)*u*sin(2*pi*phase)   (outputs)
//        vctrl          control voltage                           (input, draws no current)
//        b0..b5, en     bank bits and enable, 0..vlogic           (inputs, draw no current)
//        amp            u, 0..1 V                                 (output)
//        flag           volts of vctrl beyond the table           (output)
//        ph             phase in cycles since t = 0               (output)

`include "disciplines.vams"
`include "constants.vams"

module nagare_osc(outp, outn, vctrl, b0, b1, b2, b3, b4, b5, en, amp, flag, ph);
    inout outp, outn, vctrl, b0, b1, b2, b3, b4, b5, en, amp, flag, ph;
    electrical outp, outn, vctrl, b0, b1, b2, b3, b4, b5, en, amp, flag, ph;
    electrical u;                           // internal: normalised amplitude
    electrical s0, s1, s2, s3, s4, s5;      // internal: settled bank weights

    // 1/f^2 law, in s^2 (fitted)
    parameter real a   = 4.938e-20;         // 1/f^2 at code 0 and G = 0
    parameter real bk0 = 1.0e-22;           // per bank bit, b0 the LSB
    parameter real bk1 = 2.0e-22;
    parameter real bk2 = 4.0e-22;
    parameter real bk3 = 8.0e-22;
    parameter real bk4 = 1.6e-21;
    parameter real bk5 = 3.2e-21;
    parameter real g00 = 0.0;               // G(0.30 V)
    parameter real g01 = 0.0;
    parameter real g02 = 0.0;
    parameter real g03 = 0.0;
    parameter real g04 = 0.0;
    parameter real g05 = 0.0;
    parameter real g06 = 0.0;               // G(0.60 V)
    parameter real g07 = 0.0;
    parameter real g08 = 0.0;
    parameter real g09 = 0.0;
    parameter real g10 = 0.0;
    parameter real g11 = 0.0;
    parameter real g12 = 0.0;               // G(0.90 V)
    parameter real vlo = 0.30;              // table's first point
    parameter real vstep = 0.05;            // table's spacing (13 points)
    parameter real tb0 = 0.0;               // bank settling time constants, s
    parameter real tb1 = 0.0;
    parameter real tb2 = 0.0;
    parameter real tb3 = 0.0;
    parameter real tb4 = 0.0;
    parameter real tb5 = 0.0;

    // Interfaces (not fitted)
    parameter real vlogic = 1.0;            // level of a logic one on b0..b5 and en
    parameter real vcm = 0.6;               // tank common mode
    parameter real vpk = 0.8;               // differential peak at full amplitude
    parameter real tau = 1.0e-9;            // start-up time constant
    parameter real useed = 1.0e-6;          // amplitude a cold tank starts from

    real v, x, gv, w0, w1, w2, w3, w4, w5, e, f;
    integer k;

    analog begin
        // vctrl, clamped to the table, and by how much it left it
        v = V(vctrl);
        x = min(max(v, vlo), vlo + 12.0 * vstep);
        V(flag) <+ max(vlo - v, 0.0) + max(v - (vlo + 12.0 * vstep), 0.0);

        // G(v): linear between the two table points around x
        k = floor((x - vlo) / vstep);
        if (k > 11) k = 11;
        if (k < 0) k = 0;
        case (k)
            0:  gv = g00 + (g01 - g00) * ((x - vlo) / vstep - 0.0);
            1:  gv = g01 + (g02 - g01) * ((x - vlo) / vstep - 1.0);
            2:  gv = g02 + (g03 - g02) * ((x - vlo) / vstep - 2.0);
            3:  gv = g03 + (g04 - g03) * ((x - vlo) / vstep - 3.0);
            4:  gv = g04 + (g05 - g04) * ((x - vlo) / vstep - 4.0);
            5:  gv = g05 + (g06 - g05) * ((x - vlo) / vstep - 5.0);
            6:  gv = g06 + (g07 - g06) * ((x - vlo) / vstep - 6.0);
            7:  gv = g07 + (g08 - g07) * ((x - vlo) / vstep - 7.0);
            8:  gv = g08 + (g09 - g08) * ((x - vlo) / vstep - 8.0);
            9:  gv = g09 + (g10 - g09) * ((x - vlo) / vstep - 9.0);
            10: gv = g10 + (g11 - g10) * ((x - vlo) / vstep - 10.0);
            default: gv = g11 + (g12 - g11) * ((x - vlo) / vstep - 11.0);
        endcase

        // bank bits as weights 0..1 (a bit in transit weighs in proportion)
        w0 = min(max(V(b0) / vlogic, 0.0), 1.0);
        w1 = min(max(V(b1) / vlogic, 0.0), 1.0);
        w2 = min(max(V(b2) / vlogic, 0.0), 1.0);
        w3 = min(max(V(b3) / vlogic, 0.0), 1.0);
        w4 = min(max(V(b4) / vlogic, 0.0), 1.0);
        w5 = min(max(V(b5) / vlogic, 0.0), 1.0);

        // the tank's settling after a bank change
        I(s0) <+ tb0 * ddt(V(s0)) - (w0 - V(s0));
        I(s1) <+ tb1 * ddt(V(s1)) - (w1 - V(s1));
        I(s2) <+ tb2 * ddt(V(s2)) - (w2 - V(s2));
        I(s3) <+ tb3 * ddt(V(s3)) - (w3 - V(s3));
        I(s4) <+ tb4 * ddt(V(s4)) - (w4 - V(s4));
        I(s5) <+ tb5 * ddt(V(s5)) - (w5 - V(s5));

        f = 1.0 / sqrt(a + bk0 * V(s0) + bk1 * V(s1) + bk2 * V(s2) + bk3 * V(s3) + bk4 * V(s4)
                       + bk5 * V(s5) + gv);

        // phase in cycles
        V(ph) <+ idt(f, 0.0);

        // start-up: logistic growth of u while enabled, decay while not
        e = min(max(V(en) / vlogic, 0.0), 1.0);
        I(u) <+ tau * ddt(V(u)) - (e * V(u) * (1.0 - V(u)) - (1.0 - e) * V(u) + useed);

        V(amp) <+ V(u);
        V(outp) <+ vcm + 0.5 * vpk * V(u) * sin(`M_TWO_PI * V(ph));
        V(outn) <+ vcm - 0.5 * vpk * V(u) * sin(`M_TWO_PI * V(ph));
    end
endmodule
