"""Akerin logic and driver in the model deck"""

import os
import pathlib
import subprocess

from akerin import spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIB = ROOT / "build" / "sw" / "akerin_ctrl_cosim.so"
COSIM_DELAY = 10e-12
T_RELEASE = 3.5e-9
# host clock of the driver's timer, 10 ns a tick as the DPI glue counts it
HOST_HZ = 100e6

# d_cosim numbers each vector's bits MSB first, so these lists follow the cosim top's vectors
INPUTS = ("ref", "fb", "ck", "host", "rstn")
OUTPUTS = ("fbdiv", "band2", "band1", "band0", "icp2", "icp1", "icp0", "m4", "s1", "s0", "en", "hold",
           "pump_en", "sel_vco", "locked", "lol", "lor", "cal_fail", "sw_done", "sw_pass")

SOURCES = ("rtl", "sw")


def _newest_source():
    files = [p for d in SOURCES for p in (ROOT / d).iterdir() if p.suffix in (".sv", ".cpp", ".h", ".mk")]
    if not files:
        raise spice.SimError("no logic or driver sources under rtl/ and sw/")
    return max(p.stat().st_mtime for p in files)


def lib():
    """The library, built from source (make -f sw/sw.mk sw-cosim) when missing or older than rtl/ or sw/.

    AKERIN_CTRL_LIB names a library built elsewhere (a patched copy of the tree), used as it is.
    """
    env = os.environ.get("AKERIN_CTRL_LIB")
    if env:
        path = pathlib.Path(env)
        if not path.is_file():
            raise spice.SimError(f"AKERIN_CTRL_LIB names a missing library {path}")
        return path.resolve()
    if not LIB.is_file() or LIB.stat().st_mtime < _newest_source():
        p = subprocess.run(["make", "-s", "-f", "sw/sw.mk", "sw-cosim"], cwd=ROOT, capture_output=True,
                           text=True)
        if p.returncode != 0:
            raise spice.SimError(f"make sw-cosim failed: {p.stdout[-1500:]}{p.stderr[-1500:]}")
    if not LIB.is_file():
        raise spice.SimError(f"the logic library {LIB} is missing after its build")
    return LIB


def logic_text(t_div, t_release=T_RELEASE, library=None, delay=COSIM_DELAY):
    """XSPICE text of the whole logic: reset, the d_cosim instance, and the fb delay.

    The deck must leave out its own divider: the logic's divider takes m4 and s, so fb_d comes from
    here. fb reaches the detector t_div after the ring edge, as the divider's fit gives it. delay is
    the d_cosim output delay; a deck whose maximum step exceeds it lets d_cosim cut steps.
    """
    if not t_div > delay:
        raise ValueError(f"t_div = {t_div:g} s must exceed the d_cosim delay {delay:g} s")
    path = pathlib.Path(library) if library else lib()
    ins = " ".join(f"{n}_d" for n in INPUTS)
    outs = " ".join(f"{n}_d" for n in OUTPUTS)
    return "\n".join([
        "* ---- logic: akerin_ctrl with its bus master and C++ bring-up driver (rtl/akerin_ctrl_cosim.sv),",
        "*      one d_cosim instance; rst_n released at the time below",
        f"Vrst rst_a 0 PWL(0 0 {t_release:.6g} 0 {t_release + 20e-12:.6g} {{vdd}})",
        "arst_in [rst_a] [rstn_d] ref_bridge",
        "* ---- the host's own clock: the driver's timer, which runs whether the reference does or not",
        "vhost_cntl host_cntl 0 0",
        "ahost host_cntl host_d host_osc",
        f".model host_osc d_osc cntl_array=[-1 1] freq_array=[{HOST_HZ:.6g} {HOST_HZ:.6g}] duty_cycle=0.5",
        "+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12",
        f"actrl [{ins}]",
        f"+ [{outs}] akerin_ctrl",
        f'.model akerin_ctrl d_cosim simulation="{path}" delay={delay:.4g}',
        "* ---- fb: the divider's delay less the d_cosim delay",
        "afb fbdiv_d fb_d fb_delay",
        f".model fb_delay d_buffer rise_delay={t_div - delay:.4g} fall_delay={t_div - delay:.4g}",
    ])


def stop_when_done():
    """XSPICE and control text that ends the transient when the driver's scenario has finished."""
    return "\n".join([
        "* ---- end of the run: the driver's done flag stops the transient",
        "adone [sw_done_d] [sw_done_a] done_bridge",
        ".model done_bridge dac_bridge out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12",
        ".control",
        "stop when v(sw_done_a) > 0.5",
        ".endc",
    ])


def set_scenario(name, **args):
    """Select the driver's scenario for the next run: its name, its log in the run folder, its arguments.

    The driver reads these from the environment ngspice inherits; arguments of an earlier scenario are
    cleared first.
    """
    for key in [k for k in os.environ if k.startswith("AKERIN_SW_")]:
        del os.environ[key]
    os.environ["AKERIN_SW_SCENARIO"] = name
    os.environ["AKERIN_SW_LOG"] = "akerin_sw.log"
    for key, value in args.items():
        os.environ[f"AKERIN_SW_{key.upper()}"] = str(int(value))
