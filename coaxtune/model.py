#-------------------------------------------------------------------------------
# model.py  the biquad of eq. (3) to (5) with its errors
#-------------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from coaxtune import measure

STATES = (1, 2, 3, 4)
# the block runs' test frequencies: 1.1 MHz * sqrt(n)
F_REF = {1: 1.1e6, 2: 1.5556e6, 3: 1.9053e6, 4: 2.2e6}


# a block run or parameter that cannot feed the model
class ModelError(Exception):
    pass


#---- frequency forms ----------------------------------------------------------
# Each parameter is measured at its state's test frequency f_ref only; the
# peak search needs it at nearby f, in the form the device gives it.

# G + j w C
def admittance(y_ref, f_ref, f):
    return y_ref.real + 1j * y_ref.imag * np.asarray(f) / f_ref


# R + j w L
def impedance(z_ref, f_ref, f):
    return z_ref.real + 1j * z_ref.imag * np.asarray(f) / f_ref


# |g| exp(-j w tau)
def delayed(g_ref, f_ref, f):
    return abs(g_ref) * np.exp(1j * np.angle(g_ref) * np.asarray(f) / f_ref)


#---- switches (R17) -----------------------------------------------------------
# Each unit's TG sits in series with its tail. Its drop r_on * i_tail takes
# headroom from the tail's cascode, and the unit's gm falls by sens per volt
# of drop. Off units still pass leakage gm g_off.

@dataclass
class Switch:
    g_unit: float        # a unit's gm with no drop on its TG
    sens: float          # share of g_unit lost per volt of drop
    r_on: float          # the TG's on-resistance at the corner
    i_tail: float        # the unit's tail current at the corner
    g_off: float         # off unit's leakage gm

    def drop(self):
        return self.r_on * self.i_tail

    def loss(self):
        return self.sens * self.drop()

    # |gm| with n units on
    def gm(self, n):
        return n * self.g_unit * (1 - self.loss()) + (4 - n) * self.g_off


#---- one state's parameters ---------------------------------------------------

@dataclass
class State:
    n: int
    f_ref: float
    gm: complex          # OTA3, all n units, into an ideal ground
    y_xp: complex        # OTA3's output admittance at xp
    y_zin: complex       # OTA3's input admittance at z
    lp_gain: float       # |ilp / i_out(xp)|
    g_p: complex         # p conveyor, -i_out(x)/i(p), short-circuit
    g_n: complex         # n conveyor, -i_out(z)/In
    g_zc: complex        # n conveyor, zc sink over In
    z_p: complex         # p conveyor input impedance
    z_n: complex         # n conveyor input impedance
    y_x_cdu: complex     # conveyors' admittance at X
    y_z_cdu: complex     # conveyors' admittance at z
    y_r1: complex        # R1 series admittance
    y_r1_end: complex    # R1 shunt at each end
    y_c1: complex        # C1 (cap_cmim) admittance
    y_c2: complex        # C2 (cap_cmim) admittance
    c_wx: float          # top-level wire loads
    c_wz: float
    c_wn: float
    c_wi: float
    r_src: float = 50e3  # mixer's Norton source
    c_src: float = 1e-12
    vmid: complex = 0j   # vmid per volt on vdd
    i_sup: complex = 0j  # OTA3's supply-to-xp current per volt on vdd


#---- node equations -----------------------------------------------------------

# ibp, ilp, v(X), v(z) from i_in, vmid's ripple and vdd's
def solve(state, f, i_in=1.0, v_mid=0.0, v_dd=0.0):
    f = np.atleast_1d(np.asarray(f, float))
    shape = np.broadcast(f, np.asarray(state.gm)).shape
    f = np.broadcast_to(f, shape)
    s, fr = 2j * math.pi * f, state.f_ref
    gm = delayed(state.gm, fr, f)
    g_p, g_n, g_zc = (delayed(g, fr, f) for g in (state.g_p, state.g_n, state.g_zc))
    z_p, z_n = impedance(state.z_p, fr, f), impedance(state.z_n, fr, f)
    y_s, y_e = admittance(state.y_r1, fr, f), admittance(state.y_r1_end, fr, f)
    y_x = (admittance(state.y_c1, fr, f) + s * state.c_wx + admittance(state.y_x_cdu, fr, f)
           + admittance(state.y_xp, fr, f))
    y_z = (admittance(state.y_c2, fr, f) + s * state.c_wz + admittance(state.y_z_cdu, fr, f)
           + admittance(state.y_zin, fr, f))
    y_n = y_e + s * state.c_wn
    y_src = 1 / state.r_src + s * (state.c_src + state.c_wi)
    # p: the source splits between its own admittance and the conveyor
    i_p = (i_in - v_mid * y_src) / (1 + z_p * y_src)
    i_x = -g_p * i_p
    i_sup = v_dd * delayed(state.i_sup, fr, f)
    # unknowns v_x, v_n, v_z; In = y_s (v_x - v_n) - y_n v_n
    a = np.zeros(shape + (3, 3), complex)
    b = np.zeros(shape + (3,), complex)
    # X: C1, R1 and loads
    a[..., 0, 0] = y_x + y_e + y_s
    a[..., 0, 1] = -y_s
    a[..., 0, 2] = -gm
    b[..., 0] = i_x - gm * v_mid + i_sup
    # n: vmid behind Zin(n)
    a[..., 1, 0] = -z_n * y_s
    a[..., 1, 1] = 1 + z_n * (y_s + y_n)
    b[..., 1] = v_mid
    # z: -In into C2
    a[..., 2, 0] = g_n * y_s
    a[..., 2, 1] = -g_n * (y_s + y_n)
    a[..., 2, 2] = y_z
    v = np.linalg.solve(a, b[..., None])[..., 0]
    v_x, v_n, v_z = v[..., 0], v[..., 1], v[..., 2]
    i_n = y_s * (v_x - v_n) - y_n * v_n
    return g_zc * i_n, state.lp_gain * gm * (v_z - v_mid), v_x, v_z


#---- eq. (3) to (5) alone -----------------------------------------------------

# eq. (5): f0, Q
def ideal(n, gmb, r1, c1, c2):
    w0 = math.sqrt(n * gmb / (r1 * c1 * c2))
    return w0 / (2 * math.pi), math.sqrt(n * gmb * r1 * c1 / c2)


# eq. (3): I_BP/I_in = s C2 / (R1 C1 C2 s^2 + C2 s + n gmb)
def ideal_bp(f, n, gmb, r1, c1, c2):
    s = 2j * math.pi * np.asarray(f, float)
    return s * c2 / (r1 * c1 * c2 * s * s + c2 * s + n * gmb)


# every error term removed
def ideal_state(n, gmb, r1, c1, c2, f_ref=1.1e6):
    w = 2 * math.pi * f_ref
    return State(n=n, f_ref=f_ref, gm=complex(n * gmb), y_xp=0j, y_zin=0j, lp_gain=1.0,
                 g_p=1 + 0j, g_n=1 + 0j, g_zc=1 + 0j, z_p=0j, z_n=0j, y_x_cdu=0j, y_z_cdu=0j,
                 y_r1=complex(1 / r1), y_r1_end=0j, y_c1=1j * w * c1, y_c2=1j * w * c2,
                 c_wx=0.0, c_wz=0.0, c_wn=0.0, c_wi=0.0, r_src=math.inf, c_src=0.0)


#---- figures of a state -------------------------------------------------------

# f0 and Q of |ibp|, swept about eq. (5)
def centre(state, span=0.45, points=1500):
    w = 2 * math.pi * state.f_ref
    c1, c2 = state.y_c1.imag / w, state.y_c2.imag / w
    guess = ideal(1, abs(state.gm), 1 / state.y_r1.real, c1, c2)[0] if state.y_r1.real > 0 else state.f_ref
    f = np.logspace(math.log10(guess * (1 - span)), math.log10(guess / (1 - span)), points)
    bp = np.abs(solve(state, f)[0])
    return measure.peak_frequency(f, bp), measure.quality_factor(f, bp)


# 10 mV on vdd against a 2 uA-peak input, at f0 (R2)
def psr_pct(state, f0):
    signal = abs(solve(state, [f0], i_in=2e-6)[0][0])
    ripple = abs(solve(state, [f0], i_in=0.0, v_mid=0.01 * state.vmid, v_dd=0.01)[0][0])
    return 100 * ripple / signal
