# ============================================================================
# admittance.py                Block input at sensitivity, from its netlist
# ============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

from . import batch, rectifier, waveform
from .rectifier import CHAIN_ANALYSIS, CHAIN_PERIODS, FlowError

VECTORS = ["v(rfp)", "v(rfn)", "i(vinp)", "i(vinn)", "i(vvl)"]

# The impedance read by pumpsizer.waveform from the written waveform and the
# one worked out in the deck must agree this closely.
AGREEMENT = 0.01


@dataclass(frozen=True)
class Measured:
    corner:      str
    amplitude_v: float
    il_a:        float
    z_ohm:       complex
    p_in_w:      float

    @property
    def y_s(self):
        return 1 / self.z_ohm


def block_deck(spec, netlist):
    lines = [".param vin=0.6", *rectifier.drive_lines(spec),
             f".include {Path(netlist).resolve()}",
             "Xdut rfp rfn vl 0 vdrv gate gate gate harvester"]
    return "\n".join(lines) + "\n"


def measure(spec, netlist, corner, folder, amplitude_v):
    """Amplitude at which the block delivers IL and the detector budget into
    VL, and its input impedance there over whole carrier periods."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FlowError(f"admittance: {netlist} does not exist; run signoff extract first")
    folder = Path(folder)
    table = (folder / corner.name / "waveform.txt").resolve()
    table.unlink(missing_ok=True)
    analysis = CHAIN_ANALYSIS + f"wrdata {table} {' '.join(VECTORS)}\n"
    sweep = batch.Sweep("admittance", block_deck(spec, netlist), analysis,
                        rectifier.CHAIN_FIGURES, [{"vin_first": amplitude_v}],
                        seed=spec.evaluations.seed)
    figures = batch.run(sweep, spec.kit, [corner], folder)[corner.name][0]
    point = rectifier.read_chain(corner.name, sweep.points[0], figures)

    try:
        data = waveform.read_table(table, VECTORS)
        frequency = spec.carrier.frequency_hz
        # linearize ends a little short of the last period edge
        first, periods = CHAIN_PERIODS[1], CHAIN_PERIODS[2] - CHAIN_PERIODS[1] - 1
        voltage = data["v(rfp)"] - data["v(rfn)"]
        current = (data["i(vinp)"] - data["i(vinn)"]) / 2
        z_ohm = waveform.impedance(data["time"], voltage, current, frequency, first, periods)
        il_a = waveform.mean(data["time"], data["i(vvl)"], frequency, first, periods)
        p_in_w = waveform.power_vi(data["time"], voltage, current, frequency, first, periods)
    except waveform.WaveformError as error:
        raise FlowError(f"admittance: corner {corner.name}: {error}") from None

    apart = abs(z_ohm - point.z_ohm) / abs(point.z_ohm)
    if apart > AGREEMENT:
        raise FlowError(f"admittance: corner {corner.name}: the written waveform gives "
                        f"{z_ohm:.1f} ohm but the deck {point.z_ohm:.1f} ohm")
    if not math.isclose(il_a, point.il_a, rel_tol=AGREEMENT):
        raise FlowError(f"admittance: corner {corner.name}: the written waveform gives IL "
                        f"{il_a * 1e6:.4f} uA but the deck {point.il_a * 1e6:.4f} uA")
    return Measured(corner.name, point.amplitude, il_a, z_ohm, p_in_w)
