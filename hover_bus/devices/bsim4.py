import math
from dataclasses import dataclass

from ..errors import HoverBusError

KBOQ = 8.617087e-5
EPS0 = 8.85418e-12
EPSSI = 1.03594e-10
CHARGE_Q = 1.60219e-19
KELVIN = 273.15
MAX_EXP = 5.834617425e14
MIN_EXP = 1.713908431e-15
EXP_THRESHOLD = 34.0
DELTA_1 = 0.02


class CardError(HoverBusError):
    pass


# BSIM4.5 defaults of the parameters read here, as ngspice 45 sets them when a card leaves one out
DEFAULTS = {
    "capmod": 2.0, "permod": 1.0, "tempmod": 0.0, "tnom": 27.0,
    "toxe": 3.0e-9, "dtox": 0.0, "epsrox": 3.9,
    "xl": 0.0, "xw": 0.0, "lint": 0.0, "wint": 0.0, "ll": 0.0, "lw": 0.0, "lwl": 0.0, "lln": 1.0, "lwn": 1.0,
    "wl": 0.0, "ww": 0.0, "wwl": 0.0, "wln": 1.0, "wwn": 1.0,
    "cdsc": 2.4e-4, "cdscb": 0.0, "cdscd": 0.0, "cit": 0.0, "nfactor": 1.0,
    "ndep": 1.7e17, "nsd": 1.0e20, "phin": 0.0, "ngate": 0.0, "nsub": 6.0e16, "xt": 1.55e-7, "vbm": -3.0,
    "gamma1": 0.0, "gamma2": 0.0,
    "kt1": -0.11, "kt1l": 0.0, "kt2": 0.022, "k3": 80.0, "k3b": 0.0, "w0": 2.5e-6, "lpe0": 1.74e-7, "lpeb": 0.0,
    "dvtp0": 0.0, "dvtp1": 0.0, "dvt0": 2.2, "dvt1": 0.53, "dvt2": -0.032, "dvt0w": 0.0, "dvt1w": 5.3e6,
    "dvt2w": -0.032, "drout": 0.56, "noff": 1.0, "voffcv": 0.0, "moin": 15.0,
    "cgsl": 0.0, "cgdl": 0.0, "ckappas": 0.6,
    "cjs": 5.0e-4, "cjsws": 5.0e-10, "mjs": 0.5, "mjsws": 0.33, "pbs": 1.0, "pbsws": 1.0,
    "tcj": 0.0, "tcjsw": 0.0, "tcjswg": 0.0, "tpb": 0.0, "tpbsw": 0.0, "tpbswg": 0.0,
}

# a parameter that a card leaves out takes the model value of another
FOLLOWS = {
    "dsub": "drout", "toxm": "toxe", "dlc": "lint", "dwc": "wint", "dwj": "dwc",
    "llc": "ll", "lwc": "lw", "lwlc": "lwl", "wlc": "wl", "wwc": "ww", "wwlc": "wwl", "ckappad": "ckappas",
    "cjd": "cjs", "cjswd": "cjsws", "cjswgs": "cjsws", "cjswgd": "cjswgs",
    "mjd": "mjs", "mjswd": "mjsws", "mjswgs": "mjsws", "mjswgd": "mjswgs",
    "pbd": "pbs", "pbswd": "pbsws", "pbswgs": "pbsws", "pbswgd": "pbswgs",
}

# junction parts: the card's capacitance, grading and potential names on each side, and the
# temperature coefficients of the capacitance and of the potential
PARTS = {
    "area": ("cj{}", "mj{}", "pb{}", "tcj", "tpb"),
    "sidewall": ("cjsw{}", "mjsw{}", "pbsw{}", "tcjsw", "tpbsw"),
    "gate edge": ("cjswg{}", "mjswg{}", "pbswg{}", "tcjswg", "tpbswg"),
}

SIDES = {"drain": "d", "source": "s"}


def _window(value):
    """exp(x) / ((exp(x) - 1)^2 + 2 exp(x) MIN_EXP), the short-channel factor of BSIM4."""
    if value < EXP_THRESHOLD:
        power = math.exp(value)
        return power / ((power - 1.0) ** 2 + 2.0 * power * MIN_EXP)
    return 1.0 / (MAX_EXP - 2.0)


def _smooth_factor(value):
    """1 + x, bent smoothly below x = -0.5 as BSIM4 bends lt1, ltw and n."""
    if value >= -0.5:
        return 1.0 + value
    return (1.0 + 3.0 * value) / (3.0 + 8.0 * value)


@dataclass(frozen=True)
class Junction:
    capacitance: float
    grading: float
    potential: float


def depletion_charge(volts, junction):
    """Charge of one junction part at junction voltage `volts` (positive forward), with the
    linear forward extension of BSIM4 above 0 V."""
    capacitance, grading, potential = junction.capacitance, junction.grading, junction.potential
    if volts == 0.0:
        return 0.0
    if volts < 0.0:
        if capacitance <= 0.0:
            return 0.0
        argument = 1.0 - volts / potential
        return potential * capacitance * (1.0 - argument ** (1.0 - grading)) / (1.0 - grading)
    return volts * capacitance * (1.0 + 0.5 * volts * grading / potential)


class Charges:
    """Terminal charges of one evaluated device at one temperature (C), as BSIM4.5 in ngspice 45 gives them.

    Voltages are node voltages in volts and charges are in coulombs on the named terminal, signs as
    for any node (positive when the node holds positive charge)."""

    def __init__(self, device, temperature):
        self.device = device
        self.name = device.transistor.name
        values = device.values
        where = f"{device.transistor.name} ({device.card})"
        if values.get("level") != 54.0:
            raise CardError(f"{where}: level {values.get('level')} is not BSIM4 (54)")
        version = values.get("version")
        if version is None or not 4.5 <= version < 4.6:
            raise CardError(f"{where}: version {version} is not 4.5, the BSIM4 release that these charges follow")
        if self.parameter("capmod") != 2.0:
            raise CardError(f"{where}: capmod {self.parameter('capmod'):g} is not 2, the only charge model here")
        if self.parameter("tempmod") not in (0.0, 1.0):
            raise CardError(f"{where}: tempmod {self.parameter('tempmod'):g} is not 0 or 1")
        if device.kind not in ("nmos", "pmos"):
            raise CardError(f"{where}: kind {device.kind} is neither nmos nor pmos")
        for name in ("l", "w"):
            self.instance(name)
        self.type = 1.0 if device.kind == "nmos" else -1.0
        self.fingers = device.fingers
        self.temperature = temperature + KELVIN
        self.nominal = self.parameter("tnom") + KELVIN
        self._sizes()
        self._junctions(where)
        self._threshold_constants()

    # card values

    def parameter(self, name):
        """A parameter as the device sees it: binned when the card gives it, else its BSIM4.5 default."""
        values = self.device.values
        if name in values:
            return values[name]
        if name in FOLLOWS:
            return self.model(FOLLOWS[name])
        if name == "toxp":
            return self.parameter("toxe") - self.parameter("dtox")
        if name == "cf":
            epsrox, toxe = self.parameter("epsrox"), self.parameter("toxe")
            return 2.0 * epsrox * EPS0 / math.pi * math.log(1.0 + 0.4e-6 / toxe)
        if name in DEFAULTS:
            return DEFAULTS[name]
        raise CardError(f"{self.device.transistor.name}: no value or default for {name}")

    def model(self, name):
        """A parameter's own card value before binning, which ngspice copies to a parameter left out."""
        terms = self.device.terms
        if name in terms:
            return terms[name][0]
        return self.parameter(name)

    def instance(self, name):
        transistor = self.device.transistor
        if name not in transistor.params:
            raise CardError(f"{transistor.name}: the netlist gives no {name}")
        return self.device.instance[name]

    # sizes

    def _sizes(self):
        get = self.parameter
        length = self.device.length + get("xl")
        width = self.device.width + get("xw")
        t0, t1 = length ** get("lln"), width ** get("lwn")
        t2, t3 = length ** get("wln"), width ** get("wwn")
        length_cv = get("llc") / t0 + get("lwc") / t1 + get("lwlc") / (t0 * t1)
        width_cv = get("wlc") / t2 + get("wwc") / t3 + get("wwlc") / (t2 * t3)
        self.leff = self.device.leff
        self.weff = self.device.weff
        self.leff_cv = length - 2.0 * (get("dlc") + length_cv)
        self.weff_cv = width - 2.0 * (get("dwc") + width_cv)
        self.weff_cj = width - 2.0 * (get("dwj") + width_cv)
        for name in ("leff_cv", "weff_cv", "weff_cj"):
            if getattr(self, name) <= 0.0:
                raise CardError(f"{self.name}: {name} {getattr(self, name)!r} is not positive")

    # junctions

    def _junctions(self, where):
        get = self.parameter
        delta = self.temperature - self.nominal
        scale = self.device.scale
        self.junction = {}
        for side, letter in SIDES.items():
            area = self.instance("a" + letter) * scale * scale
            perimeter = self.instance("p" + letter) * scale
            if get("permod") != 0.0:
                perimeter -= self.weff_cj * self.fingers
            sizes = {"area": area, "sidewall": perimeter, "gate edge": self.weff_cj * self.fingers}
            parts = {}
            for part, (capacitance, grading, potential, tc, tp) in PARTS.items():
                unit = get(capacitance.format(letter))
                factor = 1.0 + get(tc) * delta
                unit = unit * factor if factor >= 0.0 else 0.0
                mj = get(grading.format(letter))
                if not 0.0 <= mj < 1.0:
                    raise CardError(f"{where}: {grading.format(letter)} = {mj!r} must lie in [0, 1)")

                # ngspice raises a potential below 0.1 V to 0.1 V before the temperature rule,
                # and one below 0.01 V after it
                pb = max(get(potential.format(letter)), 0.1)
                pb = max(pb - get(tp) * delta, 0.01)
                parts[part] = Junction(unit * sizes[part], mj, pb)
            self.junction[side] = parts

    def junction_charge(self, side, terminal, body):
        """Charge on the terminal of each junction part, by part name."""
        volts = self.type * (body - terminal)
        return {part: -self.type * depletion_charge(volts, junction)
                for part, junction in self.junction[side].items()}

    # overlap

    def overlap_charge(self, side, gate, terminal):
        """Charge on the terminal of the gate overlap on one side, as constant, fringe and LDD parts."""
        letter = SIDES[side]
        get = self.parameter
        volts = self.type * (gate - terminal)
        constant = self.model(f"cg{letter}o") * self.weff_cv * volts
        fringe = get("cf") * self.weff_cv * volts
        ldd_width = self.weff_cv * get(f"cg{letter}l")
        kappa = get(f"ckappa{letter}")
        t0 = volts + DELTA_1
        t1 = math.sqrt(t0 * t0 + 4.0 * DELTA_1)
        t2 = 0.5 * (t0 - t1)
        t4 = math.sqrt(1.0 - 4.0 * t2 / kappa)
        ldd = ldd_width * volts - ldd_width * (t2 + 0.5 * kappa * (t4 - 1.0))
        return {name: -self.type * self.fingers * charge
                for name, charge in (("overlap", constant), ("fringe", fringe), ("ldd", ldd))}

    # channel

    def _threshold_constants(self):
        get = self.parameter
        vtm0 = KBOQ * self.nominal
        self.vtm = KBOQ * self.temperature
        gap = 1.16 - 7.02e-4 * self.nominal ** 2 / (self.nominal + 1108.0)
        ratio = self.nominal / 300.15
        intrinsic = 1.45e10 * ratio * math.sqrt(ratio) * math.exp(21.5565981 - gap / (2.0 * vtm0))
        ndep = get("ndep")
        toxe = get("toxe")
        self.coxe = get("epsrox") * EPS0 / toxe
        self.coxp = get("epsrox") * EPS0 / get("toxp")
        self.toxp = get("toxp")
        self.toxe = toxe
        self.phi = vtm0 * math.log(ndep / intrinsic) + get("phin") + 0.4
        self.sqrt_phi = math.sqrt(self.phi)
        self.xdep0 = math.sqrt(2.0 * EPSSI / (CHARGE_Q * ndep * 1.0e6)) * self.sqrt_phi
        self.vbi = vtm0 * math.log(get("nsd") * ndep / (intrinsic * intrinsic))
        self.factor1 = math.sqrt(EPSSI / (get("epsrox") * EPS0) * toxe)
        self.k1, self.k2 = self._body_coefficients()
        self.k1ox = self.k1 * toxe / get("toxm")
        self.k2ox = self.k2 * toxe / get("toxm")
        delvto = self.device.instance.get("delvto", 0.0)
        vth0 = get("vth0")
        if "vfb" in self.device.values:
            flatband = get("vfb")
        else:
            flatband = self.type * vth0 - self.phi - self.k1 * self.sqrt_phi
        self.vth0 = vth0 + delvto
        self.vfb = flatband + self.type * delvto
        self.vtfbphi2 = max(4.0 * (self.type * self.vth0 - self.vfb - self.phi), 0.0)
        if self.k2 < 0.0:
            t0 = 0.5 * self.k1 / self.k2
            vbsc = min(max(0.9 * (self.phi - t0 * t0), -30.0), -3.0)
        else:
            vbsc = -30.0
        self.vbsc = min(vbsc, get("vbm"))

    def _body_coefficients(self):
        get = self.parameter
        values = self.device.values
        if "k1" in values or "k2" in values:
            return values.get("k1", 0.53), values.get("k2", -0.0186)
        vbx = get("vbx") if "vbx" in values else self.phi - 7.7348e-4 * get("ndep") * get("xt") ** 2
        vbx = -abs(vbx)
        vbm = -abs(get("vbm"))
        gamma1 = get("gamma1") if "gamma1" in values else 5.753e-12 * math.sqrt(get("ndep")) / self.coxe
        gamma2 = get("gamma2") if "gamma2" in values else 5.753e-12 * math.sqrt(get("nsub")) / self.coxe
        t1 = math.sqrt(self.phi - vbx) - self.sqrt_phi
        t2 = math.sqrt(self.phi * (self.phi - vbm)) - self.phi
        k2 = (gamma1 - gamma2) * t1 / (2.0 * t2 + vbm)
        return gamma2 - 2.0 * k2 * math.sqrt(self.phi - vbm), k2

    def body_bias(self, vbs):
        """Vbseff, bounded below by vbsc and above by 0.95 phi."""
        t0 = vbs - self.vbsc - 0.001
        t1 = math.sqrt(t0 * t0 - 0.004 * self.vbsc)
        if t0 >= 0.0:
            bias = self.vbsc + 0.5 * (t0 + t1)
        else:
            bias = self.vbsc * (1.0 - 0.002 / (t1 - t0))
        limit = 0.95 * self.phi
        t0 = limit - bias - 0.001
        return limit - 0.5 * (t0 + math.sqrt(t0 * t0 + 0.004 * limit))

    def threshold(self, vbs):
        """Threshold voltage and subthreshold swing factor n at Vds = 0, in the device's own signs."""
        get = self.parameter
        bias = self.body_bias(vbs)
        surface = self.phi - bias
        root = math.sqrt(surface)
        depth = self.xdep0 * root / self.sqrt_phi
        leff = self.leff
        built_in = self.vbi - self.phi
        lt1 = self.factor1 * math.sqrt(depth) * _smooth_factor(get("dvt2") * bias)
        ltw = self.factor1 * math.sqrt(depth) * _smooth_factor(get("dvt2w") * bias)
        theta0 = _window(get("dvt1") * leff / lt1)
        short = get("dvt0") * theta0 * built_in
        narrow = get("dvt0w") * _window(get("dvt1w") * self.weff * leff / ltw) * built_in
        ratio = self.temperature / self.nominal - 1.0
        pocket = (self.k1ox * (math.sqrt(1.0 + get("lpe0") / leff) - 1.0) * self.sqrt_phi
                  + (get("kt1") + get("kt1l") / leff + get("kt2") * bias) * ratio)
        narrow_width = self.toxe * self.phi / (self.weff + get("w0"))
        pocket_body = math.sqrt(1.0 + get("lpeb") / leff)
        vth = (self.type * self.vth0 + (self.k1ox * root - self.k1 * self.sqrt_phi) * pocket_body
               - self.k2ox * bias - short - narrow + (get("k3") + get("k3b") * bias) * narrow_width + pocket)
        ratio_depth = EPSSI / depth
        swing = (get("nfactor") * ratio_depth + (get("cdsc") + get("cdscb") * bias) * theta0 + get("cit")) / self.coxe
        n = _smooth_factor(swing)
        if get("dvtp0") > 0.0:
            vth -= n * self.vtm * math.log(leff / (leff + 2.0 * get("dvtp0")))
        return vth, n

    def gate_effective(self, vgs):
        """Vgs less the poly depletion drop."""
        ngate = self.parameter("ngate")
        edge = self.vfb + self.phi
        if not (1.0e18 < ngate < 1.0e25 and vgs > edge):
            return vgs
        t1 = 1.0e6 * CHARGE_Q * EPSSI * ngate / (self.coxe * self.coxe)
        t8 = vgs - edge
        t4 = math.sqrt(1.0 + 2.0 * t8 / t1)
        t2 = 2.0 * t8 / (t4 + 1.0)
        t3 = 0.5 * t2 * t2 / t1
        t7 = 1.12 - t3 - 0.05
        t6 = math.sqrt(t7 * t7 + 0.224)
        return vgs - (1.12 - 0.5 * (t7 + t6))

    def inversion(self, vgs, vbs):
        """Vgsteff for C-V (with noff and voffcv) at Vds = 0, and the threshold, in the device's own signs."""
        vth, n = self.threshold(vbs)
        overdrive = self.gate_effective(vgs) - vth - self.parameter("voffcv")
        scale = self.vtm * n * self.parameter("noff")
        ratio = overdrive / scale
        if ratio > EXP_THRESHOLD:
            return overdrive, vth
        if ratio < -EXP_THRESHOLD:
            return scale * math.log(1.0 + MIN_EXP), vth
        return scale * math.log(1.0 + math.exp(ratio)), vth

    def channel_charge(self, gate, channel, body):
        """Inversion charge on drain and source together when both sit at `channel` (capMod 2 at Vds = 0).

        The depletion charge under the gate moves between gate and bulk alone at Vds = 0, so it adds
        nothing here."""
        get = self.parameter
        vgs = self.type * (gate - channel)
        vbs = self.type * (body - channel)
        steff, _ = self.inversion(vgs, vbs)
        if self.k1ox <= 0.0:
            denominator = 0.25 * get("moin") * self.vtm
            t0 = 0.5 * self.sqrt_phi
        else:
            denominator = get("moin") * self.vtm * self.k1ox * self.k1ox
            t0 = self.k1ox * self.sqrt_phi
        shift = self.vtm * math.log(1.0 + (2.0 * t0 + steff) * steff / denominator)
        t0 = steff - shift - 0.001
        drive = 0.5 * (t0 + math.sqrt(t0 * t0 + steff * 0.004))

        # charge centroid of the inversion layer (capMod 2)
        ratio = (steff + self.vtfbphi2) / (2.0e8 * self.toxp)
        centroid = 1.9e-9 / (1.0 + ratio ** 0.7)
        centre = EPSSI / centroid
        coxeff = self.coxp * centre / (self.coxp + centre)
        area = self.weff_cv * self.leff_cv * self.fingers
        return -self.type * coxeff * area * drive
