# Model parameter file

The model of the lane reads one parameter file per corner. The `blocks` bench writes it from
the block simulations at that corner, and until it does, `model/make_params.py` writes first
estimates from the block decks' figures in the design notes. A file is JSON, one object, and
its first two keys name the program that wrote it and the command that ran it. The model
refuses a file with a missing or unknown key, a wrong shape, or a value that is not a finite
number.

Times are in picoseconds and voltages in millivolts, differential at the hold node unless a
key says otherwise. The time base is the bench's. The I clock at the pins (CKIP - CKIN) rises
through zero at 0 ps and every 1562.5 ps after, and the bench driver starts symbol n at
`launch_ps + n * ui_ps`, the middle of its leading edge.

## Keys

| Key | Shape | Meaning |
|---|---|---|
| `generator` | string | program that wrote the file, for example `benches/blocks.py` |
| `run` | string | command that ran it, with its corner |
| `format` | string | `yelma-model-params 1` |
| `corner` | string | `typical`, `slow` or `fast` |
| `source` | string | `schematic`, `extracted` or `estimate` (figures not simulated for this file) |
| `ui_ps` | number | 390.625 |
| `launch_ps` | number | start of symbol 0 at the driver |
| `pulse.start_ps` | number | time of `pulse.mv[0]`, relative to the start of the symbol at the driver |
| `pulse.step_ps` | number | grid step of `pulse.mv`, at most 5 ps |
| `pulse.mv` | list | held value's response to one symbol, half the difference between a +1 and a -1, for the bench driver's full swing (800 mVppd into 100 ohm); channel, pads, termination, CTLE and track-and-hold in cascade. The `blocks` bench fits it from PRBS7 at the CTLE output with every slice sampling and multiplies it by the hold gain. It must be close to zero at both ends |
| `sampling_ps` | 4 x 128 | instant at which slice k holds its sample at interpolator code c, from the I clock edge at 0 ps (0 to 20 ns); slice k's instants lie near k UI after slice 0's |
| `jitter_ps` | number | random jitter of every sampling instant, rms |
| `hold_noise_mv` | number | noise of a held sample, rms, common to the seven comparators of the slice |
| `comparator_noise_mv` | number | input-referred noise of one decision, rms |
| `ctle_offset_mv` | number | CTLE output offset in normal operation, which the trim can't see |
| `short_residue_mv` | 4 | held value of slice k with SHORT and TRIM asserted |
| `thresholds_mv` | 4 x 7 | threshold of comparator j of slice k at trim code 0 with the ladder running, without its offset (the mismatch-free thresholds of the lane) |
| `offsets_mv` | 4 x 7 | offset of comparator j of slice k (the lane's own comparators); it is what the comparator sees in SHORT, where every tap sits on the same voltage |
| `trim_mv` | 64, or 4 x 7 x 64 | threshold shift at trim codes -32 .. 31, the same for every comparator or one row each; it must rise with the code |
| `lsb_mv` | number | measured ladder LSB, (t6 - t0) / 6 of the mismatch-free thresholds |
| `memory_mv` | number, optional | rise of a comparator's threshold after it decided 1, against after 0 (0 if missing) |
| `notes` | string, optional | anything a reader needs, such as which figures are estimates |

Comparator j of slice k outputs 1 when its input is above its effective threshold:

    threshold = thresholds_mv[k][j] + offsets_mv[k][j] + trim_mv[code]     (ladder running)
    threshold = offsets_mv[k][j] + trim_mv[code]                           (SHORT)

where `code` is the two's complement trim code, so a higher code raises the threshold, and
`memory_mv` is added after a decision of 1 by the same comparator. A bench
that measures the lane's own comparators fills the two tables from two measurements at trim
code 0: `offsets_mv` is the threshold found with SHORT and TRIM asserted, and `thresholds_mv` is
the threshold found with the ladder running less that offset.

## Example

```json
{
  "generator": "model/make_params.py",
  "run": ".venv/bin/python model/make_params.py --corner typical",
  "format": "yelma-model-params 1",
  "corner": "typical",
  "source": "estimate",
  "ui_ps": 390.625,
  "launch_ps": 0.0,
  "pulse": {"start_ps": 0.0, "step_ps": 1.0, "mv": [0.0, 0.0, "..."]},
  "sampling_ps": [[1682.0, 1694.2, "..."], ["..."], ["..."], ["..."]],
  "jitter_ps": 1.0,
  "hold_noise_mv": 0.32,
  "comparator_noise_mv": 1.0,
  "ctle_offset_mv": 1.27,
  "short_residue_mv": [0.84, 0.84, 0.84, 0.84],
  "thresholds_mv": [[-153.7, -102.8, -51.9, -1.0, 49.9, 100.8, 151.7], ["..."], ["..."], ["..."]],
  "offsets_mv": [[3.1, -12.0, "..."], ["..."], ["..."], ["..."]],
  "trim_mv": [-56.0, -54.25, "...", 54.0],
  "lsb_mv": 50.9
}
```
