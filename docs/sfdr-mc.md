# Beat-test SFDR and Monte Carlo offset: choices and evidence

The decks are `bench::sfdr_deck` and `bench::mc_deck` (`tcl/bench.tcl`). The FFT and the
statistics are in `tcl/dsp.tcl`. The rows are `sfdr`, `sfdr_nyquist` and `offset_sigma` in
`spec/spec.tsv`. All figures below were measured on fast200_nmos on 2026-12-16.

## Beat test (lecture: "A Popular Method for Testing S/Hs")

- **Input.** fclk = 200 MHz, fin = fclk (1 + 7/64) = 221.875 MHz. The input is a full-scale
  differential sine, 0.1 V peak per side, at the 1.05 V common mode. The held output beats at
  7 fclk/64. With k = 7, coprime with N = 64, the 64 held samples fall at 64 distinct phases of
  the sine, so the record is coherent and needs no window.
- **Sampling.** The deck takes one held sample per period, 50 ps before CK rises. That is late
  in the hold phase, and the switch gate only rises two inverter delays after CK.
- **SFDR.** SFDR = the fundamental bin over the largest other bin, DC excluded. The spur's
  order is the smallest h >= 2 whose alias h k mod N, folded, lands in that bin. With k = 7,
  HD3 lands in bin 21. Near Nyquist (bin 31), HD3 lands in bin 29.

### The short form measures what a longer one does (ss_hot, schematic, the worst corner)

| deck variant | SFDR | change |
|---|---|---|
| as run in CI: 4 warm-up periods, max step 5 ps, sample 50 ps before CK rise | 53.569 dB | - |
| 8 warm-up periods | 53.570 dB | +0.001 dB |
| max step 1 ps (4.4x the run time) | 53.628 dB | +0.06 dB |
| sample 150 ps before CK rise | 53.570 dB | +0.001 dB |

Each record's spur is HD3 in bin 21. The noise floor of the record is -105 to -120 dBFS. The
results file holds 6 significant digits, which is 1 uV on 0.2 V. An FFT by numpy of the same
64 samples gave 59.3355 dB at tt against 59.34 dB from `dsp::sfdr`.

### Hand prediction (`sizing::distortion`, printed by `make netlist`)

The held sample lags the input by tau(v) dv/dt, with tau(v) = (Ron(v) + 1/gm_EF) C_H. Ron
comes from the square-law fit to the kit in `sizing::sw_ron_ohm`. The curvature of tau over
+-A gives HD3 = (tau(+A) - 2 tau(0) + tau(-A)) w / 8. The differential pair cancels the
even-order term.

| | typical (VDD, typical emitter) | worst (VDD - 5 %, hot emitter) |
|---|---|---|
| beat test, predicted | 60.6 dB | 49.5 dB |
| beat test, measured | 59.3 (tt sch) / 59.8 (tt pex) | 53.6 (ss_hot sch and pex) |
| near Nyquist, predicted | 67.8 dB | 56.7 dB |
| near Nyquist, measured | 63.2 / 63.1 | 54.6 / 54.6 |

- The typical beat-test figure agrees within 1.3 dB.
- The worst-case estimate is 4 dB pessimistic. At the top of the hot range the overdrive is
  small, and the 1/Veff law of the fit exaggerates Ron's curvature there.
- The near-Nyquist tone does not gain the full 20 log(221.9/96.9) = 7.2 dB that a purely
  dynamic HD3 would give: it gains only 1-4 dB. A part of the HD3 therefore does not scale
  with frequency. The hold pedestal and the charge split depend on the input level and on its
  slope at the sampling instant, and this model leaves both out.

## Monte Carlo offset

- **Sections.** The kit's local-mismatch sections are `mos_tt_mismatch`, `hbt_typ_mismatch` and
  `cap_typ_mismatch`. Each makes one draw per instance: the HBT draws `agauss(1, 0.1)` on its
  area once per instance, whatever Nx is (kit-design-facts). The 8 separate followers per side
  average that.
- **Deck.** Both inputs sit at the common mode. The deck takes the held differential output 50
  ps before the 2nd CK rise (`mc_sample_rise`), the same instant as the beat test. In the control script,
  `setseed`, then `reset` (so run 0 draws from that seed too), then `tran` / `destroy all` /
  `reset` per run.
- **Runs and seeds.** The schematic runs 4 decks x 25 runs and the extracted netlist 2 x 16.
  Each deck has its own fixed seed, 1001 + j. `params::check` refuses fewer runs than 100 / 30.
- **Interval.** The 95 % interval of sigma comes from chi-square with n - 1 degrees of freedom
  (`dsp::stats`). For 100 runs it is about -12 % / +16 % of sigma; for 32 runs, -20 % / +33 %.
- **Short form.** With seed 1001, the 25 held offsets at the 2nd and at the 3rd CK rise agree
  within 0.1 uV (2026-12-17; the 2nd rise takes 0.43 x the run time). Before, with the same seed, the held offsets at the 3rd and at the 6th CK rise agree
  within 0.1 uV. With a 1 ps maximum step they agree within 0.2 uV (5 runs each).
- **Prediction.** From the HBT mismatch alone: sqrt(2) VT 10 % / sqrt(8) = 1.29 mV. Measured:
  1.36 mV schematic, 1.42 mV extracted.
- **Checks** (`tests/mc_checks.tcl`, the `mccheck` stage):
  - The deck without the mismatch sections gives sigma 0 on sch and on pex; with them it gives
    about 1.3 mV.
  - Two runs from one seed write byte-identical figures.
  - A unit test checks that every Monte Carlo deck uses the `_mismatch` sections of tt.

## Plots

`tcl/plot.tcl` draws four plots with gnuplot (pngcairo). Each is under 100 kB, and the plot
stage refuses a larger one:

- the spectra, with the worst spur marked;
- the offset histogram, with the Gaussian of the measured sigma and that of the limit
  (+-2 mV dashed);
- the hold step against the input level at every corner;
- the settling error of the worst (mode, corner) against time from the start of track, with the
  0.1 % line and the half-period limit.
