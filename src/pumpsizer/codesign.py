# ============================================================================
# codesign.py                  Rectifier and match optimised in turn
# ============================================================================

import math

import numpy as np

from . import match
from .rectifier import FlowError, greatest, latin_points

# Rounds end when the match's output reflection moves by less than this
GAMMA_MOVE = 0.01
ROUNDS_MOST = 6

# A stage count must beat the last by this much to be taken
STEP_GAIN_DB = 0.05

# Half-width of the box of a local round, as a fraction of the log range
LOCAL_FRACTION = 1 / 16


def pav_dbm(point, chosen_match, params, corner=None):
    """Available power that the point needs behind a match, from the power
    into the chain and the match's GA * T into the point's own input."""
    if point is None:
        raise FlowError(f"corner {corner}: the chosen point gave no figure")
    at_point = match.figures(chosen_match.topology, chosen_match.values, point.z_ohm, params)
    if at_point.sigma_m <= 0:
        raise FlowError(f"corner {point.corner}: the match passes no power into "
                        f"{point.z_ohm:.1f} ohm")
    return 10 * math.log10(point.p_in_w / at_point.sigma_m / 1e-3)


def sensitivity(by_corner, chosen_match, params):
    return {name: pav_dbm(point, chosen_match, params, name) for name, point in by_corner.items()}


def worst_sensitivity(by_corner, chosen_match, params):
    """Corner and value of the greatest Pav, the worst sensitivity."""
    values = sensitivity(by_corner, chosen_match, params)
    name = greatest(values)
    return name, values[name]


class Codesign:
    """Alternating rounds on a Flow that has run its refinement."""

    def __init__(self, flow, params):
        self.flow = flow
        self.params = params
        self.nominal = flow.nominal.name
        self.record = {"rounds": [], "stages": []}

    # local refinement -------------------------------------------------------

    def _box(self):
        spec = self.flow.spec
        nfet, pfet, cap = spec.devices.nfet, spec.devices.pfet, spec.devices.pump_cap
        lower = np.array([nfet.w_um_min, min(pfet.w_um_min / nfet.w_um_max, self.flow.ratio),
                          cap.c_f_min])
        upper = np.array([nfet.w_um_max, self.flow.ratio, cap.c_f_max])
        return np.log(lower), np.log(upper)

    def local(self, names, centre, tag, seed_offset):
        """A Latin round around centre at the corners names. Every point
        evaluated so far is scored again at the source that the match now
        presents, and the best within the Bode-Fano bound is returned."""
        low, high = self._box()
        half = (high - low) * LOCAL_FRACTION
        middle = np.log(np.array(centre[:3]))
        count = max(self.flow.spec.evaluations.refinement // 4, 4)
        drawn = latin_points(count, np.exp(np.maximum(middle - half, low)),
                             np.exp(np.minimum(middle + half, high)),
                             self.flow.spec.evaluations.seed + seed_offset)

        # the lengths and stage count stay those of the present point
        sizes = [self.flow.full(tuple(triple)) for triple in drawn]
        corner_set = [corner for corner in self.flow.corners if corner.name in names]
        results = self.flow.chain(tag, sizes, corner_set, tag)
        for index, size in enumerate(sizes):
            by_corner = {name: results[name][index] for name in names}
            self.flow.evaluated.append((size, 0.0, by_corner))
        self.flow.leak(f"{tag}_leakage", sizes, f"{tag} leakage")
        self.flow.evaluated = [(triple, min(self.flow.sigma_r(by_corner).values()), by_corner)
                               for triple, _, by_corner in self.flow.evaluated]
        return self.flow.bode_fano()

    def _lengths(self, sizes):
        """Lengths and leakage of a point, for the record."""
        size = self.flow.full(sizes)
        record = {"ln_um": size[3], "lp_um": size[4]}
        leakage = self.flow.leakage_a.get(size)
        if leakage is not None:
            record["leakage_na"] = round(leakage * 1e9, 3)
        return record

    # rounds -----------------------------------------------------------------

    def rounds(self, chosen, names, label=""):
        """Match, then rectifier at the match's source, until the output
        reflection of the match settles. Returns the chosen point and match."""
        previous = None
        for number in range(1, ROUNDS_MOST + 1):
            sizes, score, by_corner = chosen
            load = by_corner[self.nominal].z_ohm
            found = match.best(load, self.params)
            moved = None if previous is None else abs(found.gamma_out - previous)
            corner, worst = worst_sensitivity(by_corner, found, self.params)
            self.record["rounds"].append({
                "stages": self.flow.stages,
                "wn_um": round(sizes[0], 3), "wp_over_wn": round(sizes[1], 4),
                "c_f": sizes[2], **self._lengths(sizes), "sigma_r": round(score, 5),
                "load_ohm": [round(load.real, 2), round(load.imag, 2)],
                **match.summary(found),
                "moved": None if moved is None else round(moved, 4),
                "worst_pav_dbm": round(worst, 3), "worst_corner": corner,
            })
            if moved is not None and moved < GAMMA_MOVE:
                return chosen, found
            previous = found.gamma_out
            self.flow.match_source = found.z_out
            chosen = self.local(names, sizes, f"codesign{label}_{number}", 10 + number)
        raise FlowError(f"the match's output reflection still moved by {moved:.4f} after "
                        f"{ROUNDS_MOST} rounds (limit {GAMMA_MOVE})")

    # stage count ------------------------------------------------------------

    def step_stages(self, chosen, found, names):
        """Steps N up, or down when up does not help, while the worst
        sensitivity improves by STEP_GAIN_DB or more."""
        flow = self.flow
        start = flow.stages
        best = (chosen, found, worst_sensitivity(chosen[2], found, self.params)[1], start,
                list(flow.evaluated))
        # the switch's gate drive is tapped from an inner node of the chain
        fewest = max(flow.spec.devices.stages_min, flow.spec.limiter.vdrv_stage + 1)
        if start < fewest:
            raise FlowError(f"N = {start} leaves no inner node for the switch's gate drive "
                            f"after stage {flow.spec.limiter.vdrv_stage} (limiter.vdrv_stage)")
        self.record["stages"].append({"stages": start, "worst_pav_dbm": round(best[2], 3)})
        self.record["fewest_stages"] = fewest
        for direction in (1, -1):
            stages = start + direction
            moved = False
            while fewest <= stages <= flow.spec.devices.stages_max:
                flow.stages = stages
                flow.first_amplitude = flow.amplitude_for(flow.lengths[flow.at], stages)
                flow.evaluated = []
                flow.match_source = None
                candidate = self.local(names, best[0][0], f"stages_{stages}", 100 + stages)
                candidate, candidate_match = self.rounds(candidate, names, f"_n{stages}")
                value = worst_sensitivity(candidate[2], candidate_match, self.params)[1]
                self.record["stages"].append({"stages": stages, "worst_pav_dbm": round(value, 3)})
                if value > best[2] - STEP_GAIN_DB:
                    break
                best = (candidate, candidate_match, value, stages, list(flow.evaluated))
                moved = True
                stages += direction
            if moved:
                break
        chosen, found, _, flow.stages, flow.evaluated = best
        flow.adopt(chosen)
        flow.match_source = found.z_out
        return chosen, found

    # every corner -----------------------------------------------------------

    def check(self, chosen, found, names):
        """The chosen point at the corners the rounds left out, and the
        sensitivity behind the match at every corner."""
        sizes, _, by_corner = chosen
        others = [corner for corner in self.flow.corners if corner.name not in names]
        everywhere = dict(by_corner)
        if others:
            results = self.flow.chain("codesign_check", [sizes], others, "co-design check")
            everywhere.update({name: points[0] for name, points in results.items()})
        values = sensitivity(everywhere, found, self.params)
        self.record["check"] = {name: round(value, 3) for name, value in values.items()}
        self.record["worst_corner"] = greatest(values)
        return everywhere, values
