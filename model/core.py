"""Core equations of the FDNR oscillator"""

from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import brentq

CODES = 64
NODES = ("n1", "n2", "x1", "x2", "vmid")
N1, N2, X1, X2, VMID = range(5)
IDEAL_SOURCE = 1e9

# Conveyor parameters, each a complex value on the frequency grid
CONVEYOR_KEYS = ("yy", "yyx", "yyz", "beta", "betaz", "zx", "alpha", "yzd", "yz")


@dataclass
class Conveyor:
    """One conveyor as a Y follower with a Thevenin X port and a Z copy of the X current.

    The X port gives v_x = beta v_y + betaz v_z - zx i_x, where i_x leaves X into the core. The Z port
    delivers sign alpha i_x - yzd v_y - yz v_z into its node, sign being -1 for the CCII- and +1 for
    the CCII+. The Y port draws yy v_y + yyx v_x + yyz v_z.
    """

    sign: int
    yy: np.ndarray
    yyx: np.ndarray
    yyz: np.ndarray
    beta: np.ndarray
    betaz: np.ndarray
    zx: np.ndarray
    alpha: np.ndarray
    yzd: np.ndarray
    yz: np.ndarray

    @classmethod
    def ideal(cls, sign, size=2, alpha=1.0):
        zero = np.zeros(size, complex)
        return cls(sign, zero, zero, zero, zero + 1, zero, zero, zero + alpha, zero, zero)

    @classmethod
    def from_admittance(cls, sign, matrix):
        """Parameters from the port admittance matrix (rows and columns y, x, z), one per grid point."""
        matrix = np.asarray(matrix, complex)
        yxx = matrix[:, 1, 1]
        zx = 1 / yxx
        beta = -matrix[:, 1, 0] * zx
        betaz = -matrix[:, 1, 2] * zx
        alpha = sign * matrix[:, 2, 1] * zx
        yzd = matrix[:, 2, 0] + sign * alpha * beta / zx
        yz = matrix[:, 2, 2] + sign * alpha * betaz / zx
        return cls(sign, matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 0, 2], beta, betaz, zx, alpha, yzd, yz)

    def at(self, grid, frequency):
        """The conveyor's parameters interpolated to one frequency."""
        return {key: interpolate(grid, getattr(self, key), frequency) for key in CONVEYOR_KEYS}


@dataclass
class Params:
    """Everything the core's equations need at one corner."""

    grid_hz: np.ndarray
    u1: Conveyor
    u2: Conveyor
    c_ground: np.ndarray            # capacitance of n1, n2, x1, x2, vmid to ground (F)
    coupling: np.ndarray            # 5 x 5 coupling capacitances between those nodes (F)
    r2: float                       # R2 from x2 to n1 (ohm)
    r1: np.ndarray                  # ladder DC resistance at every code (ohm)
    ladder: np.ndarray              # ladder admittances y_top, y_through, y_vmid: codes x grid x 3
    load: np.ndarray                # next stages on n1, x1, x2 as the core bench holds them: 2 x grid x 3 x 3 (S)
    zvmid: np.ndarray               # vmid's impedance on the grid (ohm)
    cc: float = 0.0                 # phase-lead capacitor Cc across R2 (F)
    rs: float = 0.0                 # resistor Rs in series with Cc (ohm)
    running: np.ndarray = None      # running macro around the core on its five nodes: 2 x grid x 5 x 5 (S)
    loss_to_vmid: bool = True       # the loss device returns to vmid; the core bench takes it to ground
    comparator_state: int = -1      # 0 or 1 for one latched state of the comparator, -1 for their mean
    amplitude: float = 0.1          # peak at n1 held by the amplitude loop (V)
    info: dict = field(default_factory=dict)


def interpolate(grid, values, frequency):
    values = np.asarray(values)
    return np.interp(frequency, grid, values.real) + 1j * np.interp(frequency, grid, values.imag)


def ideal(c1, c2, r1, r2, alpha1=1.0, alpha2=1.0, cc=0.0):
    """Ideal conveyors, two grounded capacitors, R2 with Cc across it, and R1 at every code (a number or
    64 values), vmid an ideal source."""
    grid = np.array([1.0, 1e12])
    r1 = np.broadcast_to(np.asarray(r1, float), (CODES,)).copy()
    ladder = np.zeros((CODES, grid.size, 3), complex)
    ladder[:, :, 0] = (1 / r1)[:, None]
    ladder[:, :, 1] = (1 / r1)[:, None]
    ladder[:, :, 2] = (1 / r1)[:, None]
    c_ground = np.array([c1, c2, 0.0, 0.0, 0.0])
    running = np.zeros((2, grid.size, 5, 5), complex)
    running[:, :, VMID, VMID] = IDEAL_SOURCE
    return Params(grid, Conveyor.ideal(-1, grid.size, alpha1), Conveyor.ideal(+1, grid.size, alpha2),
                  c_ground, np.zeros((5, 5)), float(r2), r1, ladder, np.zeros((2, grid.size, 3, 3), complex),
                  np.zeros(grid.size, complex), cc=float(cc), running=running)


def characteristic_polynomial(c1, c2, r1, r2, alpha1=1.0, alpha2=1.0, gl=0.0, gx=0.0, cc=0.0):
    """Coefficients of s^2, s and 1 for ideal conveyors with the loss Gl on n1, its twin Gx on x1 and Cc
    across R2."""
    constant = alpha1 / r1 + alpha1 * gx - alpha2 * gl
    return np.array([r2 * (c1 * c2 + cc * (c2 - alpha2 * c1)),
                     c2 * (1 + r2 * gl) - alpha2 * c1 + r2 * cc * constant,
                     constant])


def system(params, code, frequency, loss, twin):
    """Nodal matrices of the core, one per frequency: five node voltages, then the two X currents."""
    frequency = np.atleast_1d(np.asarray(frequency, float))
    omega = 2 * np.pi * frequency
    grid = params.grid_hz
    matrix = np.zeros((frequency.size, 7, 7), complex)

    def admittance(a, b, y):
        matrix[:, a, a] += y
        if b is None:
            return
        matrix[:, b, b] += y
        matrix[:, a, b] -= y
        matrix[:, b, a] -= y

    # stamp the capacitors, R2, and Cc in series with Rs
    for node in range(5):
        admittance(node, None, 1j * omega * params.c_ground[node])
    for a in range(5):
        for b in range(a + 1, 5):
            if params.coupling[a, b]:
                admittance(a, b, 1j * omega * params.coupling[a, b])
    lead = 1j * omega * params.cc / (1 + 1j * omega * params.rs * params.cc)
    admittance(X2, N1, 1 / params.r2 + lead)

    # stamp the R1 ladder from x1 to vmid
    y_top, y_through, y_vmid = (interpolate(grid, params.ladder[code, :, k], frequency) for k in range(3))
    matrix[:, X1, X1] += y_top
    matrix[:, X1, VMID] -= y_through
    matrix[:, VMID, X1] -= y_through
    matrix[:, VMID, VMID] += y_vmid

    # stamp the loss on n1 and its twin on x1
    admittance(N1, VMID if params.loss_to_vmid else None, loss)
    admittance(X1, VMID, twin)

    # stamp the blocks around the core
    # The comparator's first stage latches one way or the other, and its input admittance differs between
    # the two. While the clock runs it spends half of each period in each, so the mean is taken.
    def state(load):
        return load.mean(axis=0) if params.comparator_state < 0 else load[params.comparator_state]

    if params.running is None:
        zvmid = interpolate(grid, params.zvmid, frequency)
        admittance(VMID, None, np.where(abs(zvmid) > 0, 1 / np.where(abs(zvmid) > 0, zvmid, 1), IDEAL_SOURCE))
        stamp_ports(matrix, grid, frequency, state(params.load), (N1, X1, X2))
    else:
        stamp_ports(matrix, grid, frequency, state(params.running), range(5))

    # stamp U1 (n1 to x1, into n2) and U2 (n2 to x2, into n2)
    for branch, conveyor, (y, x, z) in ((5, params.u1, (N1, X1, N2)), (6, params.u2, (N2, X2, N2))):
        p = conveyor.at(grid, frequency)
        matrix[:, y, y] += p["yy"]
        matrix[:, y, x] += p["yyx"]
        matrix[:, y, z] += p["yyz"]
        matrix[:, x, branch] -= 1
        matrix[:, z, branch] -= conveyor.sign * p["alpha"]
        matrix[:, z, y] += p["yzd"]
        matrix[:, z, z] += p["yz"]
        matrix[:, branch, x] += 1
        matrix[:, branch, y] -= p["beta"]
        matrix[:, branch, z] -= p["betaz"]
        matrix[:, branch, branch] += p["zx"]
    return matrix


def stamp_ports(matrix, grid, frequency, load, ports):
    """Add a multiport admittance (grid x ports x ports) between the given nodes."""
    for i, a in enumerate(ports):
        for j, b in enumerate(ports):
            matrix[:, a, b] += interpolate(grid, load[:, i, j], frequency)


def determinant(params, code, frequency, loss, twin):
    return np.linalg.det(system(params, code, frequency, loss, twin))


def needed_loss(params, code, frequency, scale=1e-4):
    """Complex loss G that, with its twin equal to it, makes the core's determinant zero, per frequency.

    The determinant is quadratic in G, since G sits in two places. Of its two roots the smaller is the
    core's; the other lies far beyond any conductance of the circuit.
    """
    a, d1, d2 = (determinant(params, code, frequency, g, g) for g in (0.0, scale, 2 * scale))
    c = (d2 - 2 * d1 + a) / 2
    b = d1 - a - c
    root = np.sqrt(b * b - 4 * a * c)
    with np.errstate(divide="ignore", invalid="ignore"):
        first = np.where(abs(c) > 0, (-b + root) / (2 * c), np.inf)
        second = np.where(abs(c) > 0, (-b - root) / (2 * c), np.inf)
        linear = -a / b
    roots = np.where(abs(first) < abs(second), first, second)
    roots = np.where(abs(c) <= 1e-12 * abs(b), linear, roots)
    return roots * scale


def oscillation(params, code, points=48):
    """Frequency at which the needed loss is real, and that loss: the core's oscillation condition."""
    low, high = params.grid_hz[0], params.grid_hz[-1]
    if high / low > 1e3:
        low, high = 1e3, 1e10
        points = 400
    scan = np.geomspace(low, high, points)
    imag = needed_loss(params, code, scan).imag
    crossings = np.nonzero(np.sign(imag[:-1]) != np.sign(imag[1:]))[0]
    if crossings.size == 0:
        raise ValueError(f"code {code}: the needed loss is never real between {low:.4g} and {high:.4g} Hz")
    index = crossings[0]
    frequency = brentq(lambda f: needed_loss(params, code, f)[0].imag, scan[index], scan[index + 1],
                       xtol=1e-3, rtol=1e-12)
    return frequency, needed_loss(params, code, frequency)[0].real


def frequencies(params):
    """Frequency at every code (Hz), index = code."""
    return np.array([oscillation(params, code)[0] for code in range(CODES)])


def nearest_code(params, target_hz=8.0e6):
    """Code the trim search returns: binary search over falling frequency, the nearer bracketing code kept.

    Returns (code, frequency in Hz).
    """
    seen = {}

    def at(code):
        if code not in seen:
            seen[code] = oscillation(params, code)[0]
        return seen[code]

    low, high = 0, CODES - 1
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle) > target_hz:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda code: abs(at(code) / target_hz - 1))
    return best, at(best)


def residual(params, code=32, loss=0.0):
    """R2 times the loss present less the loss the core needs to hold its oscillation.

    Positive means that the oscillation decays, negative that it grows. With ideal conveyors and no loss
    it is (C2 - alpha2 C1) / C2, the s term of the characteristic polynomial over C2.
    """
    return params.r2 * (loss - oscillation(params, code)[1])


def input_admittance(params, code, frequency, loss, twin):
    """Admittance of the whole core seen at n1, loss and twin included."""
    matrix = system(params, code, frequency, loss, twin)
    minor = np.delete(np.delete(matrix, N1, axis=1), N1, axis=2)
    return np.linalg.det(matrix) / np.linalg.det(minor)


def effective_capacitance(params, code=32):
    """Half the slope of the susceptance at n1 at the oscillation, the capacitance of an equivalent tank.

    For equal capacitors and ideal conveyors it is C1 / 2, because C2 stores as much as C1 and the
    conveyors turn its susceptance around.
    """
    frequency, loss = oscillation(params, code)
    step = 1e-4 * frequency
    upper, lower = input_admittance(params, code, [frequency + step, frequency - step], loss, loss).imag
    return (upper - lower) / (2 * 2 * np.pi * step) / 2


def period_jitter(params, noise_density, code=32):
    """Period jitter (s rms) of a sine of the set amplitude at n1, from white noise current (A^2/Hz) there.

    The phase diffuses by Gamma_rms^2 S T / (2 q^2) a period, q being the tank's charge swing and Gamma_rms
    the rms impulse sensitivity of a sine, 1/sqrt 2.
    """
    frequency, _ = oscillation(params, code)
    charge = effective_capacitance(params, code) * params.amplitude
    omega = 2 * np.pi * frequency
    return np.sqrt(0.5 * noise_density / frequency / (2 * charge ** 2 * omega ** 2))


def bench_fixture(params, zvmid_ohm=20.0):
    """The core as the core bench holds it: vmid from a 20 ohm source, the loss taken to ground, the
    amplitude loop off with its loss gate grounded, and the comparator latched with clk low (state 0),
    where the bench's operating point leaves it."""
    return replace(params, zvmid=np.full(params.grid_hz.size, zvmid_ohm, complex), running=None,
                   loss_to_vmid=False, comparator_state=0)
