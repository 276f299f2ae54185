import shutil
import subprocess

import numpy as np
import pytest

from shaper_measure import read_wrdata
from shaper_measure.model_fit import chain_response

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PARAMETERS = {
    "gain_pz": 0.0293, "tau_zero": 1.13e-6, "tau_pole": 30e-9, "tau_input": 10e-9,
    "gain_lp": 2.0, "tau_lp": 31.5e-9, "tau_amplifier_lp": 1.7e-9,
    "gain_sk": 0.997, "f0_sk": 6.2e6, "q_sk": 0.666, "tau_follower": 3e-9, "tau_feedthrough": 4e-9,
    "gain_buffer": 2.15, "f0_buffer": 11.5e6, "q_buffer": 0.72, "tau_lead": 6.4e-9,
}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["openvaf", str(ROOT / "model/shaper.va"), "-o", str(folder / "shaper.osdi")], check=True,
                   capture_output=True)
    return folder / "shaper.osdi"


def run(osdi, source, control, extra=""):
    folder = osdi.parent
    values = " ".join(f"{name}={value:.8g}" for name, value in PARAMETERS.items())
    (folder / "run.sp").write_text(f"""model test
.control
pre_osdi {osdi}
.endc
vbaseline vbl 0 0.9
vinput in 0 {source}
nchannel in out vbl channel
.model channel shaper {values} offset=0.012 out_high=1.5 out_low=0.3 {extra}
cline out 0 20p
.control
{control}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder, result.stdout


def test_ac_response_is_the_fitted_chain(osdi):
    folder, _ = run(osdi, "dc 0.9 ac 1", "ac dec 10 10k 30meg\nlet h_re = real(v(out))\nlet h_im = imag(v(out))\n"
                                         "set wr_singlescale\nset wr_vecnames\nwrdata ac.txt h_re h_im")
    waves = read_wrdata(folder / "ac.txt", ["h_re", "h_im"])
    model = waves["h_re"] + 1j * waves["h_im"]
    expected = chain_response(waves["time"], PARAMETERS)
    assert np.max(np.abs(model / expected - 1)) < 1e-6


@pytest.mark.parametrize("level, expected", [(0.9, 0.912), (20.9, 1.5), (-19.1, 0.3)])
def test_baseline_and_soft_limits(osdi, level, expected):
    # the chain passes dc at 0.126, so 20 V at the input drives the output far past either limit
    _, log = run(osdi, f"dc {level}", "op\nprint v(out)")
    value = float(log.split("v(out) =")[1].split()[0])
    assert value == pytest.approx(expected, abs=1e-4)


def test_limits_are_soft_near_the_knee(osdi):
    # 0.1 V short of the upper limit, the knee of 20 mV takes 0.13 mV
    level = 0.9 + (1.4 - 0.912) / (0.0293 * 2.0 * 0.997 * 2.15)
    _, log = run(osdi, f"dc {level:.8g}", "op\nprint v(out)")
    value = float(log.split("v(out) =")[1].split()[0])
    assert value == pytest.approx(1.4 - 0.02 * np.log1p(np.exp(-5)), abs=2e-5)
