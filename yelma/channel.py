"""Host trace channel: its netlist, S-parameters from ngspice and its pulse response."""

import math
import re

import numpy as np
import skrf

from yelma.spice import ROOT, SimulationError

UI = 390.625e-12
EDGE = 100e-12
PAD = 200e-15
PORT = 50.0

# Driver pulse centre to the peak of the received pulse, from
# pulse_response_transient, for a rough latency estimate in the lane bench.
DELAY = 5.12e-9


def driver(node, wave, wave_n, tag=""):
    return (f"vdrv{tag}p src{tag}p 0 {wave}\nvdrv{tag}n src{tag}n 0 {wave_n}\n"
            f"rdrv{tag}p src{tag}p {node}p {PORT}\nrdrv{tag}n src{tag}n {node}n {PORT}\n")


def termination(node, tag=""):
    return f"rload{tag}p {node}p 0 {PORT}\nrload{tag}n {node}n 0 {PORT}\n"


def pads(node, tag=""):
    return f"cpad{tag}p {node}p 0 {PAD}\ncpad{tag}n {node}n 0 {PAD}\n"


def subckt_path():
    return ROOT / "channel" / "channel.sp"


def figure(log, name):
    """One `name = value` figure from an ngspice log; missing or unreadable is an error."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise SimulationError(f"no figure {name} in the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise SimulationError(f"figure {name} reads {found[-1]!r}") from None
    if not math.isfinite(value):
        raise SimulationError(f"figure {name} is {value}")
    return value


def read_columns(path, count):
    """Numbers written by wrdata, checked for shape and finiteness."""
    if not path.exists():
        raise SimulationError(f"no simulation output {path}")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds {len(lines)} lines")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != count or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: expected {count} finite columns")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(f"{path}: scale is not increasing")
    return data


def deck(title, body, control, header):
    return (f"* {title}\n.include {header}\n.include {subckt_path()}\n\n{body}\n"
            f".control\nset wr_singlescale\nset wr_vecnames\n{control}\n.endc\n.end\n")


def s_parameters(environment, step=10e6, stop=20e9):
    """Differential two-port, 100 ohm ports, receiver pads inside port 2.

    Two copies of the bench are driven, one from each end, so a single AC run
    gives all four terms without altering sources."""
    small = ("dc 0 ac 0.5", "dc 0 ac 0.5 180")
    body = (driver("af_tx", *small, tag="f") + termination("af_rx", tag="f") + pads("af_rx", tag="f")
            + "xforward af_txp af_txn af_rxp af_rxn channel\n\n"
            + driver("ar_rx", *small, tag="r") + termination("ar_tx", tag="r") + pads("ar_rx", tag="r")
            + "xreverse ar_txp ar_txn ar_rxp ar_rxn channel\n")

    points = int(round(stop / step))
    output = environment.rundir / "channel_s.txt"
    output.unlink(missing_ok=True)
    control = (f"ac lin {points} {step:g} {points * step:g}\n"
               "let s11 = 2*(v(af_txp)-v(af_txn)) - 1\n"
               "let s21 = 2*(v(af_rxp)-v(af_rxn))\n"
               "let s12 = 2*(v(ar_txp)-v(ar_txn))\n"
               "let s22 = 2*(v(ar_rxp)-v(ar_rxn)) - 1\n"
               f"wrdata {output} s11 s21 s12 s22")
    environment.run("channel_s.sp", deck("channel S-parameters", body, control, environment.header))

    data = read_columns(output, 9)
    terms = data[:, 1::2] + 1j * data[:, 2::2]
    matrix = terms.reshape(-1, 2, 2)
    frequency = skrf.Frequency.from_f(data[:, 0], unit="hz")
    return skrf.Network(frequency=frequency, s=matrix, z0=2 * PORT, name="channel")


def pulse_shape(start=1e-9, amplitude=1.0):
    """Pulse timing shared by both methods; amplitude is what a matched load would see."""
    return {"start": start, "amplitude": amplitude, "centre": start + EDGE / 2 + UI / 2}


def pulse_response_transient(environment, stop=12e-9, step=5e-12, time=None, **pulse):
    """Differential pulse response at the receiver pads from an ngspice transient.

    Returns the time grid, the response on it and the simulator's own time points."""
    shape = pulse_shape(**pulse)
    flat = UI - EDGE
    wave = "pulse(0 {} {} {} {} {} 1)"
    body = (driver("tx", wave.format(shape["amplitude"], shape["start"], EDGE, EDGE, flat),
                   wave.format(-shape["amplitude"], shape["start"], EDGE, EDGE, flat))
            + termination("rx") + pads("rx") + "xchannel txp txn rxp rxn channel\n")

    output = environment.rundir / "channel_pulse.txt"
    output.unlink(missing_ok=True)
    control = (f"tran {step:g} {stop:g}\n"
               "let out = v(rxp)-v(rxn)\n"
               f"wrdata {output} out")
    environment.run("channel_pulse.sp", deck("channel pulse response", body, control,
                                             environment.header))

    data = read_columns(output, 2)
    if time is None:
        time = np.arange(0, stop, 1e-12)
    return time, np.interp(time, data[:, 0], data[:, 1]), data[:, 0]


def pulse_response_fft(frequency, s21, time, **pulse):
    """The same pulse through S21 by an inverse FFT, on a uniform time grid from zero.

    The frequency grid must be uniform from its first step (no DC point). The AC
    caps put the true DC zero near 16 kHz, far below the first bin, and a
    transient from rest never sees it, so the DC bin takes the first bin's value."""
    shape = pulse_shape(**pulse)
    step = frequency[0]
    if not np.allclose(np.diff(frequency), step, rtol=1e-6):
        raise ValueError("frequency grid must be uniform from its first step")
    dt = time[1] - time[0]
    if time[0] != 0 or not np.allclose(np.diff(time), dt, rtol=1e-6):
        raise ValueError("time grid must be uniform from zero")
    count = int(round(1 / (step * dt)))
    if count < len(time):
        raise ValueError("time window is longer than the frequency step allows")

    grid = np.concatenate([[0.0], frequency])
    response = np.concatenate([[s21[0].real], s21])
    spectrum = (shape["amplitude"] * UI * np.sinc(grid * UI) * np.sinc(grid * EDGE)
                * np.exp(-2j * np.pi * grid * shape["centre"]) * response)
    wave = np.fft.irfft(spectrum, count) * count * step
    return wave[:len(time)]
