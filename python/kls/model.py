# =============================================================================
# model.py    read margin of a stored value after a hold
# =============================================================================

import ast
import math
import re
from dataclasses import dataclass

import numpy as np
from scipy import integrate, interpolate, special

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15


class ModelError(Exception):
    """Parameters or inputs that cannot give a trustworthy prediction."""


# -----------------------------------------------------------------------------
# Measured curves
# -----------------------------------------------------------------------------

class Curve:
    """y(x) through measured points, monotone cubic between them.

    Points closer than merge in x are averaged, because two table columns at
    the same level would otherwise give an infinite slope. Outside the points
    the curve raises, unless clamp is set, in which case it holds its end
    values.
    """

    def __init__(self, x, y, name, merge=1e-4, clamp=False):
        x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape:
            raise ModelError(f"{name}: x and y differ in shape")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ModelError(f"{name}: a point is NaN or infinite")
        order = np.argsort(x)
        x, y = x[order], y[order]
        groups = [[0]]
        for index in range(1, x.size):
            if x[index] - x[groups[-1][0]] < merge:
                groups[-1].append(index)
            else:
                groups.append([index])
        self.x = np.array([x[g].mean() for g in groups])
        self.y = np.array([y[g].mean() for g in groups])
        if self.x.size < 2:
            raise ModelError(f"{name}: fewer than two distinct points")
        self.name = name
        self.clamp = clamp
        self._spline = interpolate.PchipInterpolator(self.x, self.y, extrapolate=False)
        self._slope = self._spline.derivative()

    def _inside(self, x):
        x = np.asarray(x, dtype=float)
        if self.clamp:
            return np.clip(x, self.x[0], self.x[-1])
        span = 1e-9 * max(1.0, abs(self.x[-1] - self.x[0]))
        if np.any(x < self.x[0] - span) or np.any(x > self.x[-1] + span):
            raise ModelError(f"{self.name}: {np.min(x):.4g} to {np.max(x):.4g} lies outside "
                             f"the measured {self.x[0]:.4g} to {self.x[-1]:.4g}")
        return np.clip(x, self.x[0], self.x[-1])

    def __call__(self, x):
        value = self._spline(self._inside(x))
        return float(value) if np.ndim(value) == 0 else value

    def slope(self, x):
        value = self._slope(self._inside(x))
        return float(value) if np.ndim(value) == 0 else value


# -----------------------------------------------------------------------------
# Storage-node droop
# -----------------------------------------------------------------------------

@dataclass
class Node:
    """A storage node in hold: its level, the current into it and its capacitance."""
    start_v:       float
    leakage:       Curve          # A into the node against its level
    capacitance_f: float          # total, including the couplings below


def droop(nodes, coupling_f, hold_s, scale=None):
    """Levels of coupled storage nodes after a hold.

    Each node obeys C_i dV_i/dt - sum_j C_ij dV_j/dt = I_i(V_i), where C_i is
    its total capacitance and C_ij the capacitance between nodes i and j.
    scale multiplies each node's current (the off-current spread).
    """
    count = len(nodes)
    coupling = np.asarray(coupling_f, dtype=float).reshape(count, count)
    if hold_s < 0 or not np.isfinite(hold_s):
        raise ModelError(f"hold of {hold_s} s")
    if np.any(coupling < 0) or not np.allclose(coupling, coupling.T, rtol=1e-9, atol=0) \
            or np.any(np.diag(coupling) != 0):
        raise ModelError("coupling must be symmetric, non-negative and zero on its diagonal")
    matrix = -coupling.copy()
    for index, node in enumerate(nodes):
        if not node.capacitance_f > coupling[index].sum():
            raise ModelError(f"node {index}: capacitance {node.capacitance_f:g} F does not exceed its couplings")
        matrix[index, index] = node.capacitance_f
    factors = np.ones(count) if scale is None else np.asarray(scale, dtype=float)
    start = np.array([node.start_v for node in nodes])
    if hold_s == 0:
        return start

    def slope(_time, levels):
        current = np.array([factor * node.leakage(level)
                            for factor, node, level in zip(factors, nodes, levels)])
        return np.linalg.solve(matrix, current)

    # The forward-biased junction of a stored 0 sets a fast first time
    # constant and the subthreshold current a slow one, so the system is stiff.
    solution = integrate.solve_ivp(slope, (0.0, hold_s), start, method="LSODA",
                                   rtol=1e-8, atol=1e-9)
    if not solution.success:
        raise ModelError(f"droop integration failed: {solution.message}")
    return solution.y[:, -1]


def single_droop(node, hold_s, factor=1.0):
    """Level of one uncoupled node after a hold, its current scaled by factor."""
    return float(droop([node], [[0.0]], hold_s, [factor])[0])


class DroopPath:
    """Level of one uncoupled node against time, up to a longest hold.

    With its current scaled by a factor k, a node reaches at time t the level
    that the nominal node reaches at k t, so one solution serves every k.
    """

    def __init__(self, node, longest_s):
        if not longest_s > 0:
            raise ModelError(f"longest hold {longest_s} s")
        if not node.capacitance_f > 0:
            raise ModelError(f"capacitance {node.capacitance_f} F")
        self.longest_s = longest_s
        solution = integrate.solve_ivp(lambda _t, v: [node.leakage(v[0]) / node.capacitance_f],
                                       (0.0, longest_s), [node.start_v], method="LSODA",
                                       rtol=1e-8, atol=1e-9, dense_output=True)
        if not solution.success:
            raise ModelError(f"droop integration failed: {solution.message}")
        self._path = solution.sol

    def level(self, hold_s, factor=1.0):
        moment = hold_s * factor
        if not 0 <= moment <= self.longest_s * (1 + 1e-12):
            raise ModelError(f"{moment:g} s lies outside the solved {self.longest_s:g} s")
        return float(self._path(min(moment, self.longest_s))[0])


# -----------------------------------------------------------------------------
# Read at sense enable
# -----------------------------------------------------------------------------

@dataclass
class Baseline:
    """One column of the block run, read just after its write."""
    written_v:    float   # storage node as wwl starts to fall
    wwl_step_v:   float   # change as wwl falls
    wbl_step_v:   float   # change as wbl takes the opposite data
    sae_v:        float   # storage node at sae
    bitline_v:    float   # rbl at sae
    bitline_rate: float   # slope of rbl at sae, V/s

    @property
    def held_v(self):
        return self.written_v + self.wwl_step_v + self.wbl_step_v

    @property
    def rwl_step_v(self):
        return self.sae_v - self.held_v


@dataclass
class Sense:
    """Reference and timing lines of the block run's read."""
    start_v:        float   # ref before the read
    reference_v:    float   # ref at sae
    reference_rate: float   # slope of ref at sae, V/s
    discharge_s:    float   # replica read wordline falling to the detector's first stage switching
    replica_held_v: float   # replica storage node before the read
    replica_sae_v:  float   # replica storage node at sae


@dataclass
class Terms:
    """Every term of one prediction, in volts."""
    written:   float
    wwl_step:  float
    wbl_step:  float
    droop:     float
    rwl_step:  float
    timing:    float
    swing:     float
    reference: float
    offset:    float
    aging:     float
    margin:    float


def current_ratio(swing_v, base_swing_v, floor_v=0.05):
    """Read current against the block run's, from the swings at sae.

    A line that has barely moved (a stored 0) keeps its own slope.
    """
    if base_swing_v < floor_v:
        return 1.0
    return max(swing_v, 0.0) / base_swing_v


def at_sense(held_v, sae_v, after_v, rwl_step):
    """Level at sae of a node that was at held_v in the block run and is now at after_v."""
    return sae_v + (after_v - held_v) + rwl_step(after_v) - rwl_step(held_v)


def sense_shift(sense, replica_after_v, rwl_step, bitline, vdd):
    """ref at sae and the sae delay change once the replica cells have moved.

    Each replica cell is a data cell, so its read current scales as the swing
    that the table gives a data cell at the same level. The reference swing
    scales with that current. The timing line's cells hold the same level, so
    its discharge to the detector's threshold takes longer by the inverse
    ratio, while the detector and sense-enable delays stay.
    """
    before = sense.replica_sae_v
    after = at_sense(sense.replica_held_v, before, replica_after_v, rwl_step)
    ratio = (vdd - bitline(after)) / (vdd - bitline(before))
    if not ratio > 0:
        raise ModelError(f"replica read current ratio {ratio}")
    shift = sense.discharge_s * (1 / ratio - 1)
    reference = sense.start_v - ratio * (sense.start_v - sense.reference_v) + sense.reference_rate * shift
    return reference, shift


def predict(value, baseline, after_v, rwl_step, bitline, reference_v, vdd,
            sae_shift_s=0.0, offset_v=0.0, aging_v=0.0):
    """Read margin of a stored value whose storage node has reached after_v.

    The table curves move the block run's own read of the column by the
    change that the hold makes: rwl_step(level) is the read-wordline step of a
    node held at level, bitline(level) the rbl at sae of a node at level at sae.
    sae_shift_s moves sae along the column's own rbl slope, scaled by the
    change of its read current.
    """
    if value not in (0, 1):
        raise ModelError(f"stored value {value}")
    written   = baseline.written_v
    wwl_step  = baseline.wwl_step_v
    wbl_step  = baseline.wbl_step_v
    droop     = after_v - baseline.held_v
    sae_level = at_sense(baseline.held_v, baseline.sae_v, after_v, rwl_step)
    step      = sae_level - after_v
    line      = baseline.bitline_v + bitline(sae_level) - bitline(baseline.sae_v)
    timing    = baseline.bitline_rate * sae_shift_s * current_ratio(vdd - line, vdd - baseline.bitline_v)
    line      = line + timing
    swing     = vdd - line
    reference = vdd - reference_v
    sign      = 1.0 if value == 1 else -1.0
    margin    = sign * (swing - reference) - offset_v - aging_v
    return Terms(written, wwl_step, wbl_step, droop, step, timing, swing, reference, offset_v, aging_v,
                 margin)


# -----------------------------------------------------------------------------
# Sense offset and aging drift
# -----------------------------------------------------------------------------

def offset_sigma(sensitivities, sigmas):
    """Offset sigma from each device's sensitivity and threshold sigma."""
    if set(sensitivities) != set(sigmas) or not sensitivities:
        raise ModelError("sensitivities and threshold sigmas name different devices")
    return math.sqrt(sum((sensitivities[name] * sigmas[name]) ** 2 for name in sensitivities))


# -----------------------------------------------------------------------------
# Storage-node kT/C
# -----------------------------------------------------------------------------

def ktc_sigma(temp_c, capacitance_f):
    """sqrt(kT/C) in volts."""
    if not capacitance_f > 0:
        raise ModelError(f"capacitance {capacitance_f} F")
    return math.sqrt(BOLTZMANN * (temp_c + KELVIN) / capacitance_f)


# -----------------------------------------------------------------------------
# Bit-error estimate
# -----------------------------------------------------------------------------

def log_bit_error(margin_at, spread_at, sigma_ln, low=-12.0, high=40.0, points=1041):
    """Natural log of the probability that one bit reads wrong.

    The write device's off current is log-normal with sigma_ln, so it is the
    nominal current times exp(sigma_ln z) for a standard normal z. For each z,
    margin_at(factor) gives the margin and spread_at(factor) the sigma of the
    Gaussian terms around it. The integral over z is taken on a uniform grid
    in log space, because the tail decides the answer.
    """
    if not sigma_ln >= 0:
        raise ModelError(f"log-normal sigma {sigma_ln}")
    grid = np.linspace(low, high, points)
    step = grid[1] - grid[0]
    terms = np.empty(points)
    for index, z in enumerate(grid):
        factor = math.exp(sigma_ln * z)
        margin, spread = margin_at(factor), spread_at(factor)
        if not spread > 0:
            raise ModelError(f"spread {spread} at z = {z}")
        density = -0.5 * z * z - 0.5 * math.log(2 * math.pi)
        terms[index] = density + special.log_ndtr(-margin / spread)
    total = float(special.logsumexp(terms) + math.log(step))

    # Where every bit fails, the sum over the grid passes 1 by rounding.
    if total > 1e-9:
        raise ModelError(f"log probability {total} on the grid")
    return min(total, 0.0)


def log_array_error(log_bit, bits):
    """Natural log of the probability that any of bits reads wrong."""
    if bits < 1 or log_bit > 0:
        raise ModelError(f"{bits} bits, log probability {log_bit}")
    # Below exp(-30), 1 - (1 - p)^n is n p to a part in 1e10, and exp(log_bit)
    # may no longer be a double.
    if log_bit < -30:
        return math.log(bits) + log_bit
    return float(np.log(-np.expm1(bits * np.log1p(-np.exp(log_bit)))))


# -----------------------------------------------------------------------------
# Kit mismatch
# -----------------------------------------------------------------------------

_FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "abs": abs, "min": min, "max": max,
              "log": math.log, "pow": pow}


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.lstrip().startswith("*") or not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if lines:
                lines[-1] += " " + line.lstrip()[1:].strip()
            continue
        lines.append(line.strip())
    return lines


_ASSIGNMENT = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|\{[^}]*\}|[^\s]+)")


def _assignments(text):
    return {name.lower(): value.strip("'{}") for name, value in _ASSIGNMENT.findall(text)}


def _evaluate(expression, names, depth=0):
    """Value of a SPICE parameter expression; names maps a name to a number or an expression."""
    if depth > 20:
        raise ModelError(f"parameters nest too deeply at {expression}")
    try:
        tree = ast.parse(expression.replace("^", "**").lower(), mode="eval")
    except SyntaxError as error:
        raise ModelError(f"cannot read the expression {expression}") from error

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp):
            left, right = value(node.left), value(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            for kind, result in operations.items():
                if isinstance(node.op, kind):
                    return result()
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            arguments = [value(argument) for argument in node.args]
            if node.func.id == "agauss":
                return names["agauss"]
            if node.func.id in _FUNCTIONS:
                return _FUNCTIONS[node.func.id](*arguments)
        if isinstance(node, ast.Name):
            if node.id not in names:
                if node.id.startswith("sw_"):
                    return 0.0
                raise ModelError(f"parameter {node.id} is not defined")
            known = names[node.id]
            return known if isinstance(known, float) else _evaluate(known, names, depth + 1)
        raise ModelError(f"cannot evaluate {ast.dump(node)} in {expression}")

    return value(tree)


def mismatch_sigma(models_text, globals_text, model, width, length, mult=1.0):
    """One-sigma threshold mismatch of a kit device, in volts.

    The device's delvto is evaluated from the kit's own subcircuit with every
    Gaussian draw at one sigma and again at zero. The kit's corner and Monte
    Carlo offsets (the sw_ names that are not matching constants) are taken at
    zero, and the matching constants come from the kit's global parameters.
    """
    lines = _logical_lines(models_text)
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == model.lower():
            start = index
            break
    if start is None:
        raise ModelError(f"model {model} is not in the kit's model file")
    body = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line)
    else:
        raise ModelError(f"model {model} has no .ends")

    names = {}
    for line in body:
        if line.lower().startswith(".param"):
            names.update(_assignments(line[len(".param"):]))
    delvto = None
    for line in body:
        if line[:1].lower() == "m":
            found = _assignments(line).get("delvto")
            if found is not None:
                delvto = found
    if delvto is None:
        raise ModelError(f"model {model} sets no delvto")

    matching = {key: value for key, value in _assignments(
        " ".join(line for line in _logical_lines(globals_text) if "sw_mm_" in line.lower())).items()
        if key.startswith("sw_mm_")}
    if f"sw_mm_vth0_{model.lower()}" not in matching:
        raise ModelError(f"the kit's global parameters hold no matching constant for {model}")
    for key, text in matching.items():
        try:
            matching[key] = float(text)
        except ValueError:
            matching[key] = text
    names.update(matching)
    names.update({"w": float(width), "l": float(length), "mult": float(mult),
                  "mismatch_factor": 1.0, "mc_mm_switch": 1.0, "mc_pr_switch": 0.0})

    drawn = _evaluate(delvto, dict(names, agauss=1.0))
    nominal = _evaluate(delvto, dict(names, agauss=0.0))
    sigma = abs(drawn - nominal)
    if not np.isfinite(sigma) or sigma == 0:
        raise ModelError(f"model {model} gives no threshold mismatch")
    return sigma
