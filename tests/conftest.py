#-------------------------------------------------------------------------------
# conftest.py  block-run figures typed in for the model's tests
#-------------------------------------------------------------------------------
import math

import pytest

from coaxtune import model as m


def typed_figures():
    """Figures of the ota3, cdu, bias and passives runs, typed in from the
    model bench at tt (rounded), so that the model can be fed without
    ngspice. The TG replica's figures give the 18.7 mV drop at 17.5 uA."""
    ota, cdu, bias, pas = {}, {}, {}, {}
    for n in m.STATES:
        ota.update({f"gm_n{n}": 26.29 * n, f"ph_n{n}_deg": -0.01 * n, f"ilp_gain_n{n}": 0.994,
                    f"gout_n{n}_us": 0.21 * n, f"cout_n{n}_ff": 30.0, f"gin_z_n{n}_us": 0.03,
                    f"cin_z_n{n}_ff": 260.0 + 15 * n, f"isup_n{n}_re_na": 1.9 * n, f"isup_n{n}_im_na": 1.5 * n})
        w = 2 * math.pi * m.F_REF[n] * 1e6
        cdu.update({f"zin_p_n{n}_re_ohm": 433.0, f"zin_p_n{n}_im_ohm": 172.0, f"zin_n_n{n}_re_ohm": 1400.0,
                    f"zin_n_n{n}_im_ohm": 396.0, f"g_p_n{n}_re": 0.994, f"g_p_n{n}_im": 0.003,
                    f"g_n_n{n}_re": 1.0, f"g_n_n{n}_im": -0.001, f"g_zc_n{n}_re": 1.01, f"g_zc_n{n}_im": 0.007,
                    f"y_x_n{n}_re_us": 0.18, f"y_x_n{n}_im_us": 0.06, f"y_z_n{n}_re_us": 0.15, f"y_z_n{n}_im_us": 0.08})
        bias.update({f"vmid_n{n}_re": -0.0135 / n, f"vmid_n{n}_im": -0.0019})
        pas.update({f"r1_ys_n{n}_re_us": 16.664, f"r1_ys_n{n}_im_us": 0.0, f"r1_ye_n{n}_re_us": 0.0,
                    f"r1_ye_n{n}_im_us": w * 16.4e-15, f"c1_y_n{n}_re_us": 0.0, f"c1_y_n{n}_im_us": w * 2.845e-12,
                    f"c2_y_n{n}_re_us": 0.0, f"c2_y_n{n}_im_us": w * 2.73e-12})
    ota.update({"tg_drop_u4_mv": 18.7, "tg_weak_u4_mv": 60.0, "gm_weak_n4": 105.10,
                "tg_ron_u4_ohm": 1068.57, "tg_itail_u4_ua": 17.5})
    wires = {"cwx": 30e-15, "cwz": 100e-15, "cwn": 30e-15, "cwi": 50e-15}
    return ota, cdu, bias, pas, wires


@pytest.fixture
def block_figures():
    return typed_figures
