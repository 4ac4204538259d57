# YELMA receive lane

YELMA is the host-side receive lane of a low-power optical module. It takes 2.56 GBd NRZ from
a lossy host trace at its pads and delivers the received symbols to the logic as 56 raw
comparator bits at 320 MHz. The lane samples at quarter rate with four interleaved
track-and-hold slices, digitises each slice with a 3-bit flash ADC of trimmed StrongARM
comparators, and leaves equalisation, timing recovery and test to logic working on the ADC
codes. It is built in the IHP SG13G2 1.2 V CMOS process (1.14 to 1.26 V, 0 to 100 °C).

One set of 28 comparators serves data, equalisation, timing and the eye scope. Every comparator
has its own signed trim DAC, and the track-and-hold can short its input so that the logic trims
every comparator in place. The interpolators take their code as thermometer weights and signs,
so a code step never passes through a far phase.

The lane carries PRBS7 in transistors at the typical, slow and fast corners with the codes that
the logic finds when it brings up the model, and the logic's own datapath checks the received
words. The `blocks` bench measures every block at each corner and checks that the committed
parameter file of the model is its measurement, and the model with the logic (trim, FFE and
DFE, phase loop, PRBS, sequencer, registers) closes its loops in the `logic` bench. The eye
scope, the logic's physical flow, the layout of the track-and-hold and the planted faults are
still to come. `signoff/pending` lists every part and row that is not met yet.

## Block diagram

```
 bench driver -> channel (75 cm stripline, 2 vias, cage connector, 10 nF AC caps)
      |
 RXP/RXN -> rx_pad -> rx_term (100 ohm, 0.8 V tap) -> ctle (TRIM) --> th_quad: 4 bootstrapped slices
                                                                        |  + CKC0..CKC3, input short, VCMS sense
                                               adc_ladder + 7 strongarm per slice (trim DAC each)
                                                                        |  7-bit thermometer, 640 MS/s
                                                    demux x4, each on the next slice's clock -> 56 bits at 320 MHz
 CKI/CKQ 640 MHz -> pi (I) + pi (Q), one code -> clk_buffer -> CK0..CK3, CLKHALF, CLKWORD
 bias (resistor-referenced currents, on from power-up)
```

## Results

Every figure below comes from a transistor-level simulation in ngspice with the kit's models,
or from the model where a row says so. The lane, `blocks`, `input` and `clock` benches run
th_quad from its extracted layout (capacitance only) and every other block from its schematic;
the block decks run the schematic unless a row says otherwise. The lane
bench takes the model's parameters of its corner from `model/params/<corner>.json`, brings the
logic up on the model with them, runs the transistor lane with the codes found there and
replays the demux words through the logic (design note on the lane bring-up). The `blocks`
bench fails when its own measurement differs from that file, so a CI run in which both pass
has run the lane on this commit's measured parameters.

Lane runs: `benches/lane.py --corner C --extracted` at the three corners side by side on this
commit (the bench that `signoff/yelma.toml` runs as `lane`), PRBS7 seed 0x7f, 208 symbols,
largest step 20 ps at reltol 2e-3, on the compensated ladder with the logic's tap choice and
th_quad from its extraction. The lane bench of the whole CI runs below printed the same
figures, apart from its CPU seconds (the ledger there).

| Figure | Typical | Slow | Fast | Limit | Row |
|---|---|---|---|---|---|
| PRBS7 bit errors, through the logic's datapath | 0 | 0 | 0 | 0 | `prbs7_errors_typical`, `prbs7_errors` |
| PRBS7 bits compared, mismatches in the alignment window | 143, 0 | 143, 0 | 143, 0 | at least 127 | `prbs7_bits` |
| Interpolator code, taps pre, post, DFE (found on the model) | 4; 0, 0, 0 | 14; 0, 0, 0 | 119; 0, 0, 0 | | |
| Inner eye of the logic's equalised samples (LSB) | 3.00 | 3.00 | 3.00 | at least 2 at slow | `eye_height_slow` |
| Equalised eye of the held values, transistors / model (in units of the parameter file's `lsb_mv`, 51.24 / 50.65 / 51.76 mV from `thresholds.sp`, not the 58.89 / 57.45 / 58.10 mV step in place) | 2.52 / 2.76 | 2.39 / 2.65 | 2.29 / 2.59 | | |
| Model against transistors: height (%) | 9.5 | 11.0 | 13.1 | at most 20 at slow | `model_height_agreement` |
| Energy, analog and clock (pJ/bit) | 6.75 | 5.77 | 8.01 | at most 12.5 at typical (stretch 8) | `energy` |
| Slowest decision to the demux capture edge (ps) | 603 | 112 | 789 | at least 150 (missed at slow) | |
| Held movement from the comparator clock to the slowest decision, largest, median (mV) | 13.5, 10.9 | 74.7, 12.5 | 13.0, 10.0 | budget 5 (missed, comparator kickback) | |
| Samples with an output that changed after the hold, of 168 (`late_decisions`) | 0 | 116 | 0 | | |
| Late outputs beyond their comparator's timely band (`wrong_decisions`) | 0 | 10 | 0 | | |
| Largest threshold overlap in operation, one previous decision (mV, `threshold_overlap_max_mv`) | gap only | 13.9 | gap only | 3 (missed at slow, comparator kickback) | |
| CPU seconds: logic on the model, transistor lane, sweep | 35, 762 | 46, 879, 2437 | 45, 1088 | | |

At slow one decision ended 1322 ps after its slice clock fell, after the hold had ended, so the
held value had moved 74.7 mV by then. It was still right, 112 ps before the capture edge. The
rows on late outputs and the threshold overlap come from the lane bench's record of every comparator (design note on the lane
bring-up, Thresholds in operation). At typical and fast the held data levels sit between
thresholds, so each comparator's decisions leave a gap rather than an overlap.

At slow the bench also swept the interpolator code in jobs of 96 symbols without the demuxes,
and compared the transistors' equalised eye with the model's:

| Figure at slow | Transistors | Model | Limit | Row |
|---|---|---|---|---|
| Eye edges (codes from the lock), from 8 jobs | -17.21, +11.74 | -18.54, +10.18 | bracketed | |
| Eye width (codes), error (%) | 28.95 | 28.72, 0.8 | at most 20 % | `model_width_agreement` |
| Eye centre offset (codes) | 1.44 | | at most 2 (stretch) | `model_phase_agreement` |

The logic now ends its tap adaptation with a choice among the LMS taps, half of them and none,
judged by the inner eye of its own equalised samples on codes (logic note, Bring-up). On the
model it chooses no taps at every corner, and the lane's eye on codes is 3.00 LSB at all three.
With the LMS taps alone (c_pre -11, c_post -3, h1 2 at slow) the slow eye was 1.83 LSB, short
of its 2 LSB, although the unquantised equalised eye was 2.93 LSB. With the parameters measured on the
extraction the logic finds codes 4, 14 and 119 at typical, slow and fast. The model's pulse response now comes from PRBS7 at the CTLE output with every slice sampling
(design note on the blocks bench). With the earlier pulse, a lone symbol at a tracking hold
node, the model's height was 26.5 % off at slow and its eye 2.8 codes from the transistors'.

Timing of the lane, from the fixed-code runs that came before the lane bench's present flow:
`benches/lane.py --corner typical` (192 symbols, PRBS7 seed 0x7f,
interpolator code 0, every comparator trim code 0, decision of the zero-threshold comparator,
largest step 20 ps at reltol 2e-3) and the same script with `--corner slow` and
`--corner fast`, the three side by side on one machine. All from the schematic, with the
comparator clocks made in th_quad, the demuxes on the next slice's clock and the chained
reset release.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 bit errors | 0 | 0 | 0 | 0 | lane |
| PRBS7 bits compared | 136 | 136 | 136 | at least 127 | lane |
| Mismatches in the 16-symbol alignment window | 0 | 0 | 0 | | lane |
| Energy, analog and clock (pJ/bit) | 6.24 | 5.00 | 7.89 | at most 12.5 at typical (stretch 8) | lane |
| Supply power, time-weighted (mW): VDDA, VDDADC, VDDCK, VDDD | 6.18, 2.44, 6.89, 0.48 | 4.83, 2.01, 5.55, 0.43 | 7.92, 2.98, 8.75, 0.54 | | lane |
| Held eye at the comparator clock (mV) | 156.7 | 76.1 | 63.8 | none for the raw eye | lane |
| Comparator clock after the slice clock falls (ps) | 391 | 543 | 292 | | lane |
| Slowest decision after the slice clock falls (ps) | 806 | 1210 | 596 | | lane |
| Slowest decision to the demux capture edge (ps) | 543 | 265 | 705 | at least 150 | lane |
| Held movement from the comparator clock to the slowest decision, largest and median (mV) | 20.5, 17.0 | 18.8, 9.2 | 21.7, 12.5 | budget 5 (missed, comparator kickback) | lane |
| Capture window of the 56 demux bits around CLKHALF (ps) | 1948 | 1948 | 1949 | at least 1500 | lane |
| MOS devices in the lane | 2662 | | | | lane |
| CPU seconds for the run, and a simulated bit | 757, 3.94 | 681, 3.55 | 854, 4.45 | budget 900 s a corner | lane |
| Mean and largest time step, from the record (ps) | 19.9, 20 | 19.9, 20 | 18.5, 20 | | lane |

The held eye is now read at a comparator clock that comes after the hold node has
settled, so it does not compare directly with the 173.5, 104.1 and 45.3 mV of the earlier
lane, read mid-settling. The later, stronger hold-pair reset also leaves 6.5 mV of the
previous sample at slow, against 5.2 mV before (design note on the track-and-hold). The
held movement is the comparators' own kickback. The track-and-hold alone moves the held
value by 1.1 to 1.5 mV from the comparator clock to the hold-pair reset
(`th_transient.sp`).

`signoff sim signoff/yelma.toml lane --corner typical` ran the same deck and printed the
same figures, in 740 CPU seconds. With the parameters taken from the committed file, the same
command printed the figures of the typical column of the first table again, in 768 CPU
seconds (42 for the logic on the model, 724 for the transistor lane), against 1905 in the
whole CI run of that time, whose lane bench still ran the blocks bench.

The CPU times were taken with the three corners running side by side on one machine, as
in a sign-off run, and they move by more than 10 % from run to run with the machine's load.
With the earlier 15 ps step at reltol 1e-3 the same lane took 967 CPU seconds at typical
and 857 at slow, next to the runs of the table, and the held values of the two settings
differ by at most 2.4 mV at typical and 1.2 mV at slow (design note on the lane bring-up).
In the sign-off runs of the last two whole `.ci/run` (below), before these changes, the
lane took 778, 767 and 877 CPU seconds, and then 617, 615 and 697, at typical, slow and
fast.

At fast, code 0 still decides every symbol.

Block figures, from the block decks at the typical corner (`make blocks`), schematic. Rows that
give three corners come from `python -m yelma.run_deck benches/blocks/DECK --corner C`:

| Figure | Value | Target or limit | Deck |
|---|---|---|---|
| Channel SDD21 at 1.28 GHz, 100 ohm ports, 200 fF each end | -15.07 dB | -15 dB +- 0.5 dB | `channel_sdd21.sp` |
| Differential return loss behind the pad strap, worst to 1.28 GHz | 21.2 dB | at least 12 dB at the pins (`input` bench below) | `frontend_ac.sp` |
| CTLE DC gain, peaking, pole | -6.92 dB, 9.82 dB, 2.61 GHz | DC gain -5.5 to -8 dB | `frontend_ac.sp` |
| Residue at the CTLE outputs in TRIM, PRBS7 at the pads | 2.7 uV | | `frontend_trim.sp` |
| Track bandwidth over +-200 mV, from the pins / from the 250 ohm CTLE output | 8.09 / 1.73 GHz | 3 GHz from the source (missed, open) | `th_bandwidth.sp` |
| Bias reference at typical, slow, fast; slow at 0 C, fast at 100 C and 1.14 V | 0.5154, 0.5164, 0.5143 V; 0.5197, 0.5137 V | one reference within 2 % | `bias.sp` |
| Ladder LSB, (t6 - t0) / 6 of the mismatch-free thresholds, typical / slow / fast | 51.24 / 50.65 / 51.76 mV | 47.5 to 52.5 mV (locked `ladder_lsb`): met on this deck only; not met in place (58.89 / 57.45 / 58.10 mV, `signoff/pending`, `ladder_lsb_in_place`) | `thresholds.sp` |
| Worst threshold against (j - 3) LSB, typical / slow / fast | -1.81 / -0.90 / -3.37 mV | within 5 mV | `thresholds.sp` |
| Ladder tap step, TAP3 against the replica, typical / slow / fast | 25.32 / 25.32 / 25.35 mV; 0.26 / 0.24 / 0.33 mV | | `adc_ladder.sp` |
| Comparator trim step (mean), typical / slow / fast | 2.66 / 2.00 / 3.53 mV | at most 3 mV (missed at fast, open) | `adc_trim.sp` |
| Comparator trim range, codes -32 and 31, typical / slow / fast | -84.7 to +82.6 / -63.6 to +62.3 / -112.6 to +110.0 mV | at least +-60 mV | `adc_trim.sp` |
| Demux 56-bit common window; drift of a closed dynamic latch over one period at 100 C | 1864 ps; 1.8 mV | | `demux_window.sp`, `demux_hold.sp` |
| Comparator clock after CKk falls; a 1 mV decision after it; its margin to the demux capture edge | 373 ps; 432 ps; 588 ps | margin at least 150 ps | `th_decision.sp` |
| Held movement from the comparator clock to the slowest decision, worst level | 19.6 mV | 5 mV (missed, comparator kickback) | `th_decision.sp` |
| Pads' common mode within 5 mV of the centre tap after power-up, precharge on | 10.1 us | | `rx_powerup.sp` |
| Interpolator shaping poles | 326 and 338 ps | at least 250 ps | `pi_shaping.sp` |
| Interpolator steps over 128 codes (share of 12.2 ps), reversals | 0.914 to 1.308, 0 | 0.3 to 1.7, 0 (`pi` bench below) | `pi_sweep.py` |
| Interpolator edges gained or lost across 31/32 and 127/0 | 0 | 0 | `pi_glitch.sp` |
| Clock phase spacings | 390.5 to 390.7 ps | | `clk_buffer.sp` |
| CTLE output offset sigma, 50 mismatch seeds | 1.27 mV | at most 3 mV | `frontend_dc.sp` |

Sign-off benches, from the whole CI run on bdbcf0a below (`signoff run signoff/yelma.toml`), th_quad
extracted in `input` and `clock`, `clock` at typical with the row's 20 mismatch samples:

| Figure | Typical | Slow | Fast | Limit | Bench |
|---|---|---|---|---|---|
| Differential return loss at RXP/RXN, worst to 1.28 GHz (dB) | 20.94 | 18.91 | 21.79 | at least 12 | `input` |
| Interpolator reversals, I and Q over 128 codes | 0 | 0 | 0 | 0 | `pi` |
| Interpolator steps, share of 12.2 ps, I and Q | 0.913 to 1.311 | 0.851 to 1.334 | 0.865 to 1.218 | 0.3 to 1.7 | `pi` |
| I-to-Q phase error, worst over the codes (ps) | 0.52 | 0.93 | 0.27 | stretch, no limit | `pi` |
| Interpolator edges gained or lost across 31/32 and 127/0 | 0 | 0 | 0 | 0 | `pi` |
| Sampling instant spacing error, worst of 20 samples (ps) | 111.3 (median 42.3) | | | stretch, at most 10 | `clock` |
| CK0..CK3 duty error, worst of 20 samples (ps) | 290 (median 110) | | | below 20 in the plan | `clock` |
| CPU seconds (a corner, or a sample for `clock`) | 197.0, 28.2 to 34.2 | 180.6 | 186.7 | budget 180 for `pi`, 30 for `clock` (both missed) | `pi`, `clock` |

The spacing and duty errors come from the single-ended inputs of the clock buffer. A
differential converter with a duty loop per phase, held open by an activity detector until the
clock runs, gave 3.2 to 16.6 ps of duty error and 2.1 to 25.7 ps of spacing over the same 20
samples (`benches/clock.py --seed N`, schematic). It is held back because without mismatch its
duty error is 45.4 ps at slow and -25.7 ps at fast, and because its loops need about twelve
cycles of the clock bench, which would double that bench's CPU time (interpolator design note,
Differential converter with duty loops, held back).

The `comparator` bench (`benches/comparator.py`) now holds flash 0 behind th_quad, clocked by
th_quad's own CKC0, with the trim codes from rx_trim's own search in SHORT. A sample costs 515
to 772 CPU seconds behind the extracted th_quad, and typical seed 1 took 276.5 CPU seconds with
the same figures on the machine of the CI runs below, so the 60 samples of the locked rows
would take about 280 to 650 CPU minutes, and the bench is not in `signoff/yelma.toml`. On the few samples run
(`benches/comparator.py --corner C --seed N --extracted`, and `signoff sim` with the bench
listed at typical) no sample meets the offset row:

| Figure | Typical | Slow | Fast | Limit | Row |
|---|---|---|---|---|---|
| Samples run | 2 | 2 | 3 | 20 | |
| Comparator offset after trim, worst sample (mV) | 20.54 | 18.91 | 32.95 | at most 12 (missed) | `comparator_offset` |
| Comparator offset before trim, worst sample (mV) | 31.31 | 29.32 | 38.17 | | `comparator_offset_raw` |
| Sigma of the trimmed error, pooled (mV) | 9.0 | 8.5 | 11.5 | | |
| CPU seconds a sample | 515 to 772 | 525 to 645 | 643 to 735 | budget 60 | |

The trimmed errors lean about 7 mV negative at every corner, so the trim in SHORT does not see
the comparators as they work behind the slice in operation. With the earlier bench switch in
place of the slice, the 20 samples at typical gave 15.99 mV after trim (design note on the
flash, Comparator bench).

The `pi` bench takes 3.0 to 3.3 CPU minutes a corner against its budget of 3, and with
mismatch the sampling instants miss the 10 ps stretch goal by far. The design note on the
interpolator gives the reasons.

The `blocks` bench (`benches/blocks.py`, a command bench of `signoff/yelma.toml`) measures the
blocks at each corner with the real bias block and next stages, writes the model's parameter
file and brings the logic up on the model with it. It fails when `model/params/<corner>.json`
differs from its measurement by more than one step in the file's last kept decimal, and
`make model-params` writes the three files again. From `make model-params`, which runs the bench
with th_quad from its extraction as sign-off does, and wrote the committed files (`powerup_us`
from the model with the logic):

| Figure | Typical | Slow | Fast | Limit | Row |
|---|---|---|---|---|---|
| `ladder_lsb_mv` | 51.24 | 50.65 | 51.76 | 47.5 to 52.5 | `ladder_lsb` |
| Threshold gain against the ladder taps | 1.012 | 1.000 | 1.021 | within 2 % (missed at fast) | |
| LSB of flash 0 in place behind th_quad (mV) | 58.89 | 57.45 | 58.10 | 47.5 to 52.5 (not met) | |
| Comparator trim in place, codes -32 and 31 (mV), mean step (mV) | -109.3, +91.6, 3.19 | -79.0, +77.4, 2.48 | -133.5, +117.7, 3.99 | +-60, at most 3 (step missed at typical and fast) | |
| Main cursor of the held value (mV), CTLE peaking with the real load (dB) | 95.5, 6.84 | 101.1, 7.36 | 85.0, 6.59 | | |
| `noise_mv`, hold and comparator noise (mV rms) | 1.04 | 1.20 | 0.99 | none, budget 2 | `model_random_noise` |
| `rj_ps`, clock random jitter (ps rms) | 1.62 | 2.64 | 1.25 | none, budget 1.5 | `model_random_jitter` |
| `powerup_us`, reset to link on the model (us) | 19.99 | 22.39 | 22.39 | stretch 20 (missed at slow and fast) | `powerup_time` |
| CPU seconds a corner | 1207 | 1043 | 1630 | budget 300 | |

The three corners ran side by side, next to other ngspice runs on the machine.

The design notes under `doc/notes/` give each block's figures at the three corners, and
`doc/design_review.rst` traces every finding of the design review to its repair and the run
that covers it. `doc/plots/` holds the channel loss (`channel/plot_loss.py`), the hold-node
eye of the typical lane run and the slow lane's code sweep (`benches/plot_eye.py` and
`benches/plot_sweep.py`, both from the lane runs of the table above, th_quad extracted), the
logic's bring-up traces and the layout of th_quad.

Beyond the three locked corners, every block's shortest deck was run once at the four
crossings that the supply and temperature ranges allow: ss at 1.14 V and 0 C, ff at 1.14 V and
100 C, and each MOS corner against the other corner's passives. Every block works there, with
the misses listed on `signoff/pending` (design note on the crossed corners). These runs are
outside CI, with `python -m yelma.crossed DECK --crossing NAME`.

The logic bench (`signoff sim signoff/yelma.toml logic`, or `make logic`) runs rx_top in
Verilator with its loops closed around the model and gives `failures = 0`, `cases = 22` and
`unknown_outputs = 0`. Its model reads the blocks bench's parameter files
(`model/params/<corner>.json`, schematic). The rows below come from the model and the RTL
(`make logic`):

| Figure | Typical | Slow | Fast | Limit | Source, case |
|---|---|---|---|---|---|
| Power-up to link, PRBS7 and PRBS31 (us) | 19.99, 19.98 | 21.59, 21.58 | 22.39, 23.18 | stretch 20 | model, `bringup_*` |
| Span of the locked code over 24,576 words (codes) | 1 | 2 | 0 | at most 2 | model, `lock_wander` |
| Mismatches in 65,536 symbols after the link | 0 | 0 | 0 | 0 | model, `bringup_prbs7_*` |
| Noise-free inner eye at the locked code, at the best code (LSB) | 2.74, 2.89 | 2.70, 2.83 | 2.61, 2.83 | | model, `bringup_prbs7_*` |
| Inner eye on the model's codes with the chosen taps, with the LMS taps (LSB) | | 3.00, 1.95 | | | model, `tap_choice_slow` |

### Drawn track-and-hold

`th_quad` is drawn by `layout/th_quad.py` from the kit's PCells (`make layout`, picture in
`doc/plots/th_quad_layout.png` from `make layout-plot`) and signed off on its own configuration,
`signoff/th_quad.toml`, whose one row is `th_skew`. `signoff/yelma.toml` gives it its layout, so
every bench there that holds th_quad simulates the extraction (capacitance only), and `make
lane` and `make model-params` use the same netlist through `make extract`. Figures from the
extracted layout, `signoff run signoff/th_quad.toml` on this commit:

| Figure | Typical | Slow | Fast | Limit | Check |
|---|---|---|---|---|---|
| DRC (kit's KLayout deck) | clean | | | clean | `drc` |
| LVS (Magic and netgen against `circuits/th_quad.sp`) | matched | | | matched | `lvs` |
| Size, extracted wiring | 241.20 x 59.17 um, 1796 fF | | | | `pex` |
| Largest deviation of the four sampling instants from their one-UI spacing (ps) | 0.249 | 0.436 | 0.156 | at most 10 | `th_skew` |
| The same with the planted long clock route on slice 2 (ps) | 20.6 | 39.3 | 15.3 | caught | `[[fault]]` |

On the extracted block `th_transient.sp` gives a track-and-hold gain of 0.944, 0.946 and
0.938 at typical, slow and fast, against 0.971, 0.972 and 0.975 on the schematic
(`python -m yelma.run_deck benches/blocks/th_transient.sp --corner C --extracted`). The
slice's phase chain was sized again for the drawn wire, about 200 fF a slice, after the
first drawing lost the hold at slow (design note on the track-and-hold, Layout).

## Set-up and use

The project needs, on the machine: ngspice 45 with OSDI, KLayout (for `make layout`, which `make lane` and sign-off need for the drawn track-and-hold), the IHP SG13G2 kit in the folder that the
environment variable `PDK_ROOT` names, GNU make, Python 3 with `venv`, and `signoff`, the project's sign-off
command. `signoff run signoff/yelma.toml` simulates the lane and judges every row of the
specification; only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything which failed stands on `signoff/pending`.

Two commands do all the set-up on a fresh machine. Each creates the Python environment
(`.venv`, from `requirements.txt`) when it is missing.

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane at the typical corner and prints its figures (`CORNER=slow` for another corner) |
| `make test` | what CI runs: pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

The whole `.ci/run` on a clean clone of bdbcf0a, with an empty HOME and an otherwise idle
8-core machine, exited 0 in 19 min 52 s and 110 CPU minutes (user and system time of `.ci/run`
and its children, by /usr/bin/time, 555 % of a core on average), within the 45 minutes and 300
CPU minutes that CI may take. The run before on 3d94568 took 48 min 47 s and 266 CPU minutes.
Since then only the blocks bench changed (its decks in two chains side by side); the lane, `pi`
and `clock` benches are the same and printed the same figures in 57 to 65 % less CPU time, so
most of the difference is the machine's, not the project's. It ended SIGNOFF PASS for
`signoff/th_quad.toml` and SIGNOFF OPEN with 16 of
the 25 binding rows met for `signoff/yelma.toml`. Every bench there that holds th_quad ran its
extraction. Sign-off still labels those rows "on the schematic", because the other blocks are
not drawn, and its notes list every block but th_quad as simulated from its SPICE netlist.
The lane printed the figures of the lane table at every corner, and the blocks bench found
the committed parameter files equal to its measurement. Its CPU time by bench:

| Bench | Typical | Slow | Fast | Samples | Total (CPU min) |
|---|---|---|---|---|---|
| `lane` (logic on the model, transistor lane, sweep) | 463 s (26, 436) | 1681 s (26, 433, 1220) | 555 s (26, 528) | | 45.0 |
| `blocks` | 624 s | 575 s | 849 s | | 34.1 |
| `pi` | 197 s | 181 s | 187 s | | 9.4 |
| `clock` | 28.2 to 34.2 s a sample | | | 20 at typical | 10.3 |
| `th_quad.toml` (DRC, LVS, extraction, `skew` and its fault at three corners), `logic`, `input`, pytest (46 s wall) and the set-up | | | | | 11.5 |

The blocks bench runs its decks in two chains side by side (design note on the blocks bench,
CPU time), and its time-out is 60 minutes. `signoff run signoff/yelma.toml` spent 913 s of wall
time in its benches. A second whole `.ci/run` in the same way on 56aa50b, which changed
documents only, exited 0 in 22 min 10 s and 126 CPU minutes with the same figures and the same
verdicts; there each bench took 8 to 44 % more CPU time (lane 514, 1911 and 656 s, blocks 690,
627 and 992 s, `pi` 213, 203 and 236 s at typical, slow and fast, `clock` 34.8 to 49.4 s a
sample).

`make blocks` runs the block decks at one corner, and `make plots` redraws the channel loss and
the hold-node eye of the last lane run. `.ci/run` installs what CI needs and calls `make test`.
`make rtl-lint`, `make rtl-check` and `make rtl-reset` lint the logic with Verilator, synthesise
it with Yosys and check that no latch remains, and run its Icarus reset test. `make logic`
runs the logic bench (rx_top in Verilator through cocotb, its loops closed around the model at
each corner's parameter file), `make model-speed` prints the closed-loop symbols a CPU second
over 20,000 words (127,460 on this commit with the tap choice, on an otherwise idle machine, against the
50,000 that the plan asks for), and `make model-estimates` rewrites the first-estimate parameter files, while `make model-params` has the blocks bench measure them at three corners.

Every Python package that the specification names is served from PyPI here. This stage uses
numpy, scipy, scikit-rf, matplotlib, pytest and cocotb (2.1.0, with the Verilator on PATH);
klayout comes with the layout.

## Repository

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and the lane top (`lane_top.sp`, written by `lane_top.py`) |
| `channel/` | the channel model and its generator |
| `benches/lane.py` | the lane bench: codes from the logic on the model with the committed parameters, the transistor lane with them, the replay through the logic and the slow-corner code sweep |
| `benches/lane_logic/` | the lane bench's cocotb tests: bring-up on the model and the replay of demux words |
| `benches/plot_sweep.py` | the slow code sweep's equalised eye against the code, transistors and model |
| `benches/input.sp`, `benches/pi.py`, `benches/clock.py` | the sign-off benches of return loss, the interpolator pair and the sampling instants with mismatch |
| `benches/blocks/` | block testbenches (plain ngspice decks) |
| `benches/standin/` | behavioural stand-ins, used only while bringing the lane up |
| `yelma/` | PRBS, waveform reading, measurements and the ngspice harness |
| `rtl/` | the logic in SystemVerilog, one module a file (`rx_top` on top) |
| `model/` | the symbol-by-symbol lane model, its parameter files per corner and their format |
| `benches/logic/` | the logic bench: cocotb cases, the rx_top wrapper and the trace plot |
| `layout/` | the layout script of the drawn track-and-hold and its picture |
| `benches/th_skew.sp`, `benches/th_skew.py` | the skew deck on the drawn track-and-hold and its sine fit |
| `tests/faults/` | planted faults, each a patch that sign-off applies to a copy |
| `signoff/` | the sign-off configurations (`yelma.toml`, `th_quad.toml`), the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
