"""Model bench at one corner: block parameters from the transistor channel, then the model against it."""

import os
from pathlib import Path

import numpy as np

from channel import ROOT, SimulationError, run_bench, run_deck
from shaper_measure import inl_amplitudes, measure_pulse, printed_figure, read_wrdata
from shaper_measure.model_fit import STAGES, chain_response, fit_stage

PULSE_START = 100e-9
RECORD = 1.0e-6
FIT_BAND = (10e3, 30e6)

# nominal values at code 10 (m = 1.083), where each fit starts
GUESS = {
    "pz": {"gain_pz": 0.03, "tau_zero": 1.08e-6, "tau_pole": 32e-9, "tau_input": 7e-9},
    "lp": {"gain_lp": 2.0, "tau_lp": 32e-9, "tau_amplifier_lp": 2e-9},
    "sk": {"gain_sk": 1.0, "f0_sk": 6e6, "q_sk": 0.69, "tau_follower": 2e-9, "tau_feedthrough": 2e-9},
    "buffer": {"gain_buffer": 2.08, "f0_buffer": 25e6, "q_buffer": 0.7, "tau_lead": 1e-9},
}

# each stage's output over its input, probed in place
NODES = [("in", "in_src"), ("pz", "xdut.xcore.pz"), ("lp", "xdut.xcore.lp"), ("sk", "xdut.sk"), ("out", "out")]


def channel_header(**parameters):
    values = " ".join(f"{name}={value}" for name, value in parameters.items())
    return f""".include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
.param {values}
.include {ROOT}/benches/released.spice
"""


def ac_deck():
    columns = " ".join(f"{name}_re {name}_im" for name, _ in NODES[1:])
    ratios = "\n".join(f"let {name}_h = v({node})/v({NODES[index][1]})\n"
                       f"let {name}_re = real({name}_h)\nlet {name}_im = imag({name}_h)"
                       for index, (name, node) in enumerate(NODES[1:]))
    return f"""model bench, stage responses in place
{channel_header(in_ac=1, vdd_ac=0, in_amp=0, in_delay="100n")}
.control
op
let offset_mv = (v(out)-v(vbl))*1000
echo "offset_mv = $&offset_mv"
ac dec 20 {FIT_BAND[0]:g} {FIT_BAND[1]:g}
{ratios}
set wr_singlescale
set wr_vecnames
wrdata response.txt {columns}
.endc
.end
"""


def swing_deck():
    # two operating points with sk forced past full scale each way, so the buffer clips
    return f"""model bench, output swing with sk forced
{channel_header(in_ac=0, vdd_ac=0, in_amp=0, in_delay="100n")}
vforce xdut.sk 0 dc 0.9
.control
let highest = 0
let lowest = 0
alter vforce dc=1.5
op
let highest = v(out)
alter vforce dc=0.3
op
let lowest = v(out)
echo "out_high_v = $&highest"
echo "out_low_v = $&lowest"
.endc
.end
"""


def amplitude_loop(deck_title, lines):
    """Ten transients at the linearity amplitudes, each written to pulse_N."""
    return f"""{deck_title}
{lines}
.control
let amplitudes = ({inl_amplitudes()[0] * 1e3:g} + {np.diff(inl_amplitudes())[0] * 1e3:g}*vector(10))*1e-3
let index = 0
while index < 10
  let amplitude = amplitudes[index]
  alterparam in_amp = $&amplitude
  reset
  tran 0.5n {RECORD:g} 0 2n
  set wr_singlescale
  set wr_vecnames
  wrdata pulse_$&index v(in_src) v(out)
  let index = index + 1
end
.endc
.end
"""


def model_card(parameters, offset, swing):
    values = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    return f".model channel shaper {values} offset={offset:.6g} out_high={swing[0]:.6g} out_low={swing[1]:.6g}\n"


def model_lines():
    return f""".include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_DIR"]}/model_card.spice
.param in_amp=0.003
vbaseline vbl 0 0.9
vinput in_src 0 dc 0.9 exp(0.9 {{0.9+in_amp}} {PULSE_START:g} 0.91n {PULSE_START:g} 1u)
nchannel in_src out vbl channel
cline out 0 20p
"""


def heights(run_dir):
    found = []
    for index in range(len(inl_amplitudes())):
        waves = read_wrdata(run_dir / f"pulse_{index}", ["v(in_src)", "v(out)"])
        found.append(measure_pulse(waves["time"], waves["v(in_src)"], waves["v(out)"], PULSE_START).peak_height)
    return np.array(found)


def main():
    # stage responses and baseline
    run_dir, log = run_deck(ac_deck(), "blocks")
    offset = printed_figure(log, "offset_mv") * 1e-3
    columns = [f"{name}_{part}" for name, _ in NODES[1:] for part in ("re", "im")]
    response = read_wrdata(run_dir / "response.txt", columns)
    frequency = response["time"]
    stages = [response[f"{name}_re"] + 1j * response[f"{name}_im"] for name, _ in NODES[1:]]
    chain = np.prod(stages, axis=0)
    weight = np.abs(chain) / np.max(np.abs(chain))
    parameters = {}
    for stage, measured in zip(STAGES, stages):
        fitted, rms = fit_stage(stage, frequency, measured, GUESS[stage], weight)
        parameters.update(fitted)
        print(f"fit_rms_pct_{stage} = {rms * 100:.3g}")

    # whole chain against the product of the fits, over its largest value
    chain_error = np.abs(chain_response(frequency, parameters) - chain) / np.max(np.abs(chain))
    print(f"chain_fit_error_pct = {np.max(chain_error) * 100:.3g}")

    # output swing
    _, log = run_deck(swing_deck(), "swing")
    swing = (printed_figure(log, "out_high_v"), printed_figure(log, "out_low_v"))

    for name, value in parameters.items():
        if name.startswith("tau_"):
            print(f"{name}_ns = {value * 1e9:.5g}")
        elif name.startswith("f0_"):
            print(f"{name}_mhz = {value * 1e-6:.5g}")
        else:
            print(f"{name} = {value:.5g}")
    print(f"offset_mv = {offset * 1e3:.4g}")
    print(f"out_high_v = {swing[0]:.4g}")
    print(f"out_low_v = {swing[1]:.4g}")

    # the channel and the model at the ten amplitudes
    transistor_dir, _ = run_deck(amplitude_loop("model bench, transistor channel at ten amplitudes",
                                                channel_header(in_ac=0, vdd_ac=0, in_amp=0.003,
                                                               in_delay=f"{PULSE_START:g}")), "channel")
    # the card stays in the run's folder for the long spectra
    (Path(os.environ["SIGNOFF_DIR"]) / "model_card.spice").write_text(model_card(parameters, offset, swing))
    model_dir, log = run_deck(amplitude_loop("model bench, behavioural model at ten amplitudes", model_lines()),
                              "model")
    # ngspice only warns of a card parameter that the model lacks, and runs on with its default
    if "unrecognized parameter" in log:
        raise SimulationError(f"the model refused a parameter of its card, see {model_dir}/run.log")
    transistor = heights(transistor_dir)
    model = heights(model_dir)
    for index, (left, right) in enumerate(zip(transistor, model)):
        print(f"height_mv_{index} = {left * 1e3:.5g}")
        print(f"model_height_mv_{index} = {right * 1e3:.5g}")
    print(f"peak_error_pct = {np.max(np.abs(model - transistor)) / transistor[-1] * 100:.3g}")


if __name__ == "__main__":
    run_bench(main)
