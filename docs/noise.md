# Phase noise and jitter

The integrated jitter of row 5 (1 to 75 MHz, spread off, tt) is estimated by `model/noise.py` from
runs of the cells themselves: the oscillator's impulse sensitivity and its devices' noise, the
pump's noise with its switches on, and the filter resistor. The reference, the divider and the
supply enter as stated assumptions. ngspice has no periodic noise analysis and its devices are
silent in a transient, so every figure on this page is an estimate.

    python3 model/noise.py --corner tt [--fit model_fit.json] [--on-time-ps T] [--pushing-mhz-per-v K]

Without `--fit` the command measures the model's fit first (the oscillator, pump, divider and
filter benches, about 15 minutes). It writes `docs/phase_noise.png` and its runs go to
`build/run/noise/<corner>/noise`. The model bench calls `noise.jitter(s, fit, code, vctrl)` in its
own run folder.

## Oscillator

We hold the vco at the loop's lock point, with the oscillator bench's bias cell, divider input and
output buffer on it and vctrl fed through its 0.5 kOhm. Two transients of 100 steps a cycle are
run side by side, one without kicks and one with 36 small current pulses, 4 cycles apart:

- 24 differential kicks of 20 fC from outn into outp, about 2 % of the tank's charge swing,
- 12 kicks of 40 fC into the tail node, about 4 % of the tail's charge in a cycle.

The phases of each kind step evenly through the cycle, with phase zero at a rising zero crossing
of outp - outn. A kick's phase step is the change in the mean lag of the kicked run's zero
crossings behind the reference run's, from the cycle before the kick to the cycle before the next
one. The steps per coulomb are fitted with five harmonics (tank) and four (tail). Amplitude and
vctrl are still moving a cycle earlier by 1.4 % of the largest step, and the fits leave 0.9 %
(tank) and 3.5 % (tail) of the ISF's rms unexplained. With both kicks halved, Gamma_rms moved by
0.1 % and the tail ISF's rms by 1.3 %.

The tail's mean sensitivity, which converts its flicker into phase noise, is not taken from the
kicks. It is a few percent of the tail ISF's rms, it moved from 1.94 to 2.53 MHz/mA when the kicks
were halved, and it misses whatever settles slower than the 4 cycles between kicks. Instead, two
more held runs (100 steps a cycle, 40 cycles after the same settling) hold 0.2 mA into the tail
node and out of it, and df/dI is read from their frequencies. That gave 3.57 MHz/mA at tt.

The sources come from `.noise` with outp, outn and vctrl held by ideal sources at 16 points of the
last cycle before the kicks. Each point gives the noise of the differential current into the held
tank from every device except the tail branch. The white part is read at f0, where the coil's
series resistance and the bank behind its capacitors load the tank as they do in operation. The
slow part (the devices' flicker generators) is read at the offset itself. The tail branch (bias
cell, the 5 x mirror into ib_osc, the pass gate and 0.6 pF filter, the 90 x tail mirror) has its own
`.noise`, of the current into the tail node held at its running mean, with the tank at its own.

With h(x) the phase step per coulomb at phase x, and S the source's current density:

| part | L(f) |
|---|---|
| tank, white | mean over the cycle of h^2 S(f0), / 2 (2 pi f)^2 |
| tank, slow | sum over devices of (mean of h sqrt(S(f)))^2, / 2 (2 pi f)^2 |
| tail, white | rms^2 of the tail's h times S(2 f0), / 2 (2 pi f)^2 |
| tail, slow | (df/dI)^2 S(f), / 2 f^2, df/dI from the held runs |

Two simplifications are made. Each device's transfer to the held tank is taken to keep its sign
over the cycle, and the tail's noise is taken as stationary. For the ISF's usual normalisation,
q_max is the tank's differential peak times 1/((2 pi f0)^2 L) with L = 1.2 nH, the coil's value.

## Pump, filter and loop

The pump's `.noise` is run with UP and DN both on, en high and the preset off, ib_cp from the bias
cell, vctrl and C1's plate held at the lock vctrl. The noise current into vctrl then holds the
sources, the cascodes, the servo and the bias cell's mirror with their own filtering. Common noise
of UP and DN cancels in it, as it does in lock. In lock the switches are on for the on-time t_on
of each reference period, so d = t_on f_ref. The white part is weighted by d and the flicker
(slow against the reference) by d^2, as in design review R11. t_on is measured by the pump bench's
own lock run (`benches/pump.py`, `lock_run`, fb on ref) unless it is given.

The filter resistor's 4kTR, in series with C1, enters vctrl as a current 4kTR / |R + 1/(j w C1)|^2.

Each source reaches the output through the loop fitted at the corner (`model/fit.py`, `loop_at` at
the code and vctrl): open-loop gain G = Icp Z Kvco / (s N) with the half-period sampling delay,
Z the filter with the vco's and the pump's capacitance in C2.

| source | transfer to the output phase |
|---|---|
| oscillator, supply | 1 / (1 + G) |
| reference, divider and pfd | N G / (1 + G) |
| pump, filter resistor (current into vctrl) | Z 2 pi Kvco / s / (1 + G) |

The jitter is sqrt(2 times the integral of L from 1 to 75 MHz) / (2 pi 4.5 GHz).

## Assumptions

These numbers are not measured by any bench. They are set in `model/noise.py` under ASSUMPTIONS.

| quantity | value | note |
|---|---|---|
| reference phase noise | -150 dBc/Hz at 150 MHz, flat over the band | a clean crystal reference |
| divider and pfd | -150 dBc/Hz referred to their 150 MHz output, flat | |
| supply noise on the tank's vdd | 10 nV/rtHz, white | the tank's centre tap is vdd |
| supply pushing | -347 MHz/V | placeholder from design review R16 until the oscillator bench prints pushing_mhz_per_v |

Only the tank's supply is counted. The other blocks' supply sensitivity is left out.

## Results at tt

One run by hand, `python3 model/noise.py --corner tt --fit` with the fit of the loop bench's tt run
(code 34, vctrl 0.6382 V, Kvco 376 MHz/V, Icp 188 uA, crossover 3.04 MHz, margin 60.6 degrees).
Schematic cells with estimated wire loads.

| source | jitter alone (ps rms) | share of the variance |
|---|---|---|
| pump | 0.508 | 81.3 % |
| oscillator | 0.111 | 3.9 % |
| filter resistor | 0.111 | 3.9 % |
| reference (assumed) | 0.111 | 3.9 % |
| divider and pfd (assumed) | 0.111 | 3.9 % |
| supply (assumed) | 0.100 | 3.2 % |
| total, jitter_ps | 0.563 | against 1.5 (stretch 1.2) |

| oscillator figure | value |
|---|---|
| L at 1 MHz, free running | -106.2 dBc/Hz |
| of which tail branch, slow | -106.4 dBc/Hz |
| of which tank devices, white | -120.0 dBc/Hz |
| of which tail branch, white | -127.9 dBc/Hz |
| of which tank devices, slow | -159.7 dBc/Hz |
| Gamma_rms, Gamma_dc (tank, differential) | 0.736, -0.038 |
| frequency per mA held into the tail node | +3.57 MHz/mA (mean of the kicks: 1.94) |
| differential peak of the tank | 0.835 V |

| pump figure | value |
|---|---|
| on-time at lock | 373 ps (d = 0.056) |
| noise with both switches on, white at 10 MHz | 29.9 pA/rtHz |
| flicker at 1 MHz | 11.9 pA/rtHz |

The pump sets the jitter, with about -106 dBc/Hz in band, as the plot shows. The oscillator's
close-in noise is set by the tail branch's flicker, and most of it comes from the bias cell's core
PMOS (xmp1, xmp2, 4u/0.5u), multiplied by the mirrors into the tail. The pass gate and 0.6 pF on
the tail's gate do not filter it at 1 MHz. The oscillator therefore misses its own budget of
-110 dBc/Hz at 1 MHz by about 4 dB. The loop suppresses this noise below the crossover, so it costs
little jitter here. Gamma_rms near 1/sqrt(2) is what a sinusoidal tank
gives, which is a check on the kicks and on the normalisation.

With everything else as above, the supply noise density that would take the total to 1.5 ps is
139 nV/rtHz (figure `supply_allowed_nv`, at the placeholder pushing).

![phase noise by source](phase_noise.png)

## Cost

The estimate costs two kick transients side by side, two held runs with the tail current moved,
17 `.noise` analyses of the vco, one of the pump and the pump's lock run: 50 000 accepted steps in
all, 176 s of its runs' wall time at a load of 4 to 7. At 200 steps a cycle (81 000 steps) the same
fit gave jitter_ps 0.58381 against 0.58378 at 100, because the pump and not the tank sets the jitter.

## Not run

- ss and ff. The row is set at tt only.
- Supply pushing from the oscillator bench. The figure uses the placeholder above.
- Any layout. The tank's parasitics are the estimated wire loads.
- A periodic noise analysis, and noise in a transient. Neither exists in ngspice.
