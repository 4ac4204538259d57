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

This stage carries the lane at transistor level at the typical corner. The logic, the
bit-by-bit model, the corners, the layout of the track-and-hold and the eye scope are still to
come, and `signoff/pending` lists every part and row that is not met yet.

## Block diagram

```
 bench driver -> channel (75 cm stripline, 2 vias, cage connector, AC caps)
      |
 RXP/RXN -> rx_pad -> rx_term (100 ohm, 0.8 V tap) -> ctle (TRIM) --> th_quad: 4 bootstrapped slices
                                                                        |  + input short, VCMS sense
                                               adc_ladder + 7 strongarm per slice (trim DAC each)
                                                                        |  7-bit thermometer, 640 MS/s
                                                                     demux x4 -> 56 bits at 320 MHz
 CKI/CKQ 640 MHz -> pi (I) + pi (Q), one code -> clk_buffer -> CK0..CK3, CKC0..CKC3, CLKHALF, CLKWORD
 bias (resistor-referenced currents, on from power-up)
```

## Results

Every figure below comes from a transistor-level simulation of the schematic in ngspice with
the kit's models (no extracted layout yet, and no model). The lane figures come from
`make lane` at the typical corner (tt, 1.2 V, 27 °C); the block figures from the block decks
that `make blocks` runs.

RESULTS_TABLE

## Set-up and use

The project needs, on the machine: ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`
(`/opt/pdk` by default), GNU make, Python 3 with `venv`, and `signoff`, the project's sign-off
command. `signoff run signoff/yelma.toml` simulates the lane and judges every row of the
specification; only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything which failed stands on `signoff/pending`.

Two commands do all the set-up on a fresh machine. Each creates the Python environment
(`.venv`, from `requirements.txt`) when it is missing.

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane at the typical corner and prints its figures (`CORNER=slow` for another corner) |
| `make test` | what CI runs: pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`make blocks` runs the block decks at one corner, and `make plots` redraws the channel loss and
the hold-node eye of the last lane run. `.ci/run` installs what CI needs and calls `make test`.

Every Python package that the specification names is served from PyPI here. This stage uses
numpy, scipy, scikit-rf, matplotlib and pytest; cocotb and klayout come with the logic and the
layout.

## Repository

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and the lane top (`lane_top.sp`, written by `lane_top.py`) |
| `channel/` | the channel model and its generator |
| `benches/lane.py` | the lane bench: builds the transistor lane deck, runs it and checks the PRBS7 |
| `benches/blocks/` | block testbenches (plain ngspice decks) |
| `benches/standin/` | behavioural stand-ins, used only while bringing the lane up |
| `yelma/` | PRBS, waveform reading, measurements and the ngspice harness |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
