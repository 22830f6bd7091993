# bias: reference currents and vmid

`cells/bias.spice`, `.subckt bias en ib_cp ib_osc ib_div ib_buf vmid vdd vss`. A constant-gm
(beta-multiplier) reference with an rppd resistor and a start-up circuit; PMOS mirror outputs
source DC currents into each block's own diode-connected NMOS (port at 0.35 to 0.7 V); vmid is
the charge pump's preset level. en is the IP's master enable (the bias stays on in standby);
en = 0 turns everything off.

## Topology and sizes

- Core: MN1 4u/2u and MN2 four of them, sharing a gate; RB (rppd 1u x 39.2u, about 10 kOhm)
  degenerates MN2, so the loop settles where the 4:1 density difference equals I RB,
  I = 2/(un Cox (W/L) RB^2) (1 - 1/sqrt 4)^2: about 10 uA a branch at tt. Long NMOS (2 um) for
  matching and low lambda. MP1 and MP2 (4u/0.5u, W/L 8) close the loop 1:1; Vsg is about 0.51 V,
  which leaves the outputs their headroom at ss.
- Outputs: units of MP2 (10 uA each): ib_cp 2 units (20 uA), ib_osc, ib_div, ib_buf 5 units
  (50 uA). Units are 0.5 um long: the gate line (18 units, about 0.3 pF) then settles the cell in
  under 100 ns (with 8u/1u units it took 206 ns: notes/failures.md). An output moves about 4 %
  between 0.35 and 0.7 V on its port; not cascoded, as no block asked for better.
- Start-up: MS1 (0.3u/10u PMOS, well under 1 uA) pulls sx up while MN1 carries nothing; MS3
  (2u/0.13u) then draws current from the PMOS diode into MN1; once MN1 conducts, MS2 (1u/0.5u)
  pulls sx to about 20 mV and MS3 is off (Vgs about -0.36 V).
- vmid: rppd divider 28.3u over 34u (1u wide), 0.542 vdd = 0.650 V at 1.2 V, 75 uA, about
  4 kOhm Thevenin (at most 10 kOhm asked), switched at the top by a 20u PMOS. It follows vdd
  (0.62 V at ss, 0.68 V at ff): within the vctrl window 0.3 to 0.9 V at every corner. 4 kOhm
  rather than 10 kOhm so that the preset charges the 15 pF loop capacitor in about 0.5 us.
- en = 0: MPOFF ties the PMOS gate line to vdd, MNOFF grounds MN1's gate, MS4 holds sx low, the
  vmid divider opens: leakage only.

## Bench

`benches/bias.py`, one corner a run (three transients, bounded by their stop times):

    python3 benches/bias.py --corner tt|ss|ff [--seed N]

Each output into a diode-connected kit NMOS through a 0 V ammeter (2u/1u for ib_cp, 5u/1u for the
others); vmid into a kit transmission gate and 15 pF (cap_cmim) from 0 V, as the charge pump's
preset; en from a kit inverter. Run 1: supply steady, en rises at 50 ns, the preset gate closes at
600 ns. Runs 2 and 3: the supply ramps from 0 in 10 us and in 100 ns with en tied high; each must
end within 5 % of run 1's currents and vmid (start_ok). settle_ns: the latest of the four
currents and vmid to stay within 1 % of its final value, from en (the measure refuses a waveform
still outside the band, or drifting, in the last tenth of its window). vmid_preset_ns: vmid back
within 1 % after the preset gate closes onto 15 pF at 0 V. off_ua: supply current with en low.

## Figures (schematic with estimated wire loads)

`python3 benches/bias.py --corner C` (no mismatch):

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| ib_cp_ua | 19.97 | 23.52 | 18.94 | 20 nominal |
| ib_osc_ua, ib_div_ua, ib_buf_ua | 49.99 | 58.91 | 47.41 | 50 nominal |
| vmid_v | 0.650 | 0.617 | 0.684 | 0.65 |
| power_mw (outputs' currents included) | 0.318 | 0.327 | 0.338 | 0.5 |
| settle_ns (from en) | 79 | 97 | 58 | 200 |
| start_ok (10 us and 100 ns ramps) | 1 | 1 | 1 | 1 |
| vmid_preset_ns (15 pF from 0 V, 1 %) | 460 | 635 | 324 | |
| off_ua (en low) | 0.055 | 0.153 | 0.038 | |

With mismatch, seeds 1 to 5 at each corner (`--seed N`): every sample started from both ramps
and settled within 57 to 99 ns; the 50 uA outputs spread 43.5 to 61.1 uA over all fifteen samples
(46.5 to 52.2 uA at tt), power 0.30 to 0.35 mW.

The currents follow a constant-gm law, not a constant current: +18 % at ss, -5 % at ff. Not run:
sf/fs corners, supply steps, the extracted layout (not drawn).
