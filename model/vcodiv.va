// Oscillator and feedback divider of run S as one phase integrator.

`include "disciplines.vams"
`include "constants.vams"

module nagare_vcodiv(vctrl, fb, ph, flag);
    inout vctrl, fb, ph, flag;
    electrical vctrl, fb, ph, flag;

    // LAW (fitted), in s^2
    parameter real a    = 4.938e-20;        // 1/f^2 at code 0 and G = 0
    parameter real bank = 0.0;              // sum of bk_i b_i of the code in force
    parameter real g00 = 0.0;               // G(0.30 V)
    parameter real g01 = 0.0;
    parameter real g02 = 0.0;
    parameter real g03 = 0.0;
    parameter real g04 = 0.0;
    parameter real g05 = 0.0;
    parameter real g06 = 0.0;
    parameter real g07 = 0.0;
    parameter real g08 = 0.0;
    parameter real g09 = 0.0;
    parameter real g10 = 0.0;
    parameter real g11 = 0.0;
    parameter real g12 = 0.0;               // G(0.90 V)
    parameter real vlo = 0.30;
    parameter real vstep = 0.05;

    // DIVIDER
    parameter real n = 30.0;                // modulus
    parameter real start = 0.0;             // feedback phase at t = 0, in feedback cycles
    parameter real vhigh = 1.2;             // output high level
    parameter real sharp = 40.0;            // 10-90 % edge in about 0.35/sharp of a feedback cycle

    real v, x, gv, f;
    integer k;

    analog begin
        // VCTRL, CLAMPED TO THE TABLE
        v = V(vctrl);
        x = min(max(v, vlo), vlo + 12.0 * vstep);
        V(flag) <+ max(vlo - v, 0.0) + max(v - (vlo + 12.0 * vstep), 0.0);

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

        // PHASE
        f = 1.0 / sqrt(a + bank + gv);
        V(ph) <+ idt(f, 0.0);

        // FEEDBACK
        // A smooth function of phase/n rather than cross or transition, which OpenVAF compiles
        // wrongly; nothing here runs at the oscillator's rate, so the run steps at the reference's.
        V(fb) <+ 0.5 * vhigh * (1.0 + tanh(sharp * sin(`M_TWO_PI * (V(ph) / n + start))));
    end
endmodule
