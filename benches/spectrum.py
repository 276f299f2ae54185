"""Pulse-height spectra of a synthetic 511 keV source through the behavioural model, at two count rates."""

import argparse
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

from channel import ROOT, SimulationError
from shaper_measure import (FULL_SCALE, MeasureError, inl_percent, input_steps, measure_pulse, measure_train,
                            photopeak, pileup_classes, read_wrdata)
from shaper_measure.spectrum import FWHM_PER_SIGMA

# synthetic source: a LYSO crystal seeing 511 keV annihilation photons
PHOTON_KEV = 511.0
ELECTRON_KEV = 511.0
RESOLUTION_FWHM = 0.12
PHOTOPEAK_FRACTION = 0.35
PHOTOPEAK_INPUT = 0.250
INPUT_RANGE = (0.003, 0.300)

# detector pulse: a 2 ns current step into an RC of 1 us
RISE = 2e-9
EDGE = 10e-12
DECAY = 1e-6
DETECTOR_C = 10e-12
DRIVE_GM = DETECTOR_C / RISE
GRID = 10e-12

# trains
BASELINE_V = 0.9
LEAD_IN = 5e-6
TRAIL = 5e-6
LINEARITY_AMPLITUDES = 100
LINEARITY_SPACING = 10e-6
RATES = (100e3, 1e6)
PULSES = 3000
MAX_STEP = 100e-9
WINDOW = 300e-9
DISTORTION = 0.01 * FULL_SCALE
PEAK_WINDOW = 1.5
SEEDS = {"energies": 511, "arrivals": 1022}
HISTOGRAM_BIN = 2e-3


def compton_energies(rng, count):
    """Recoil-electron energies of single Compton scatters (Klein-Nishina), up to the edge."""
    ratio = PHOTON_KEV / ELECTRON_KEV
    edge = PHOTON_KEV * 2 * ratio / (1 + 2 * ratio)

    def density(kev):
        share = kev / PHOTON_KEV
        return 2 + share ** 2 / (ratio ** 2 * (1 - share) ** 2) + share / (1 - share) * (share - 2 / ratio)

    ceiling = density(edge)
    found = np.empty(0)
    while len(found) < count:
        trial = rng.uniform(0.0, edge, 2 * count)
        keep = rng.uniform(0.0, ceiling, 2 * count) < density(trial)
        found = np.concatenate([found, trial[keep]])
    return found[:count]


def draw_amplitudes(rng, count):
    """Input amplitudes of the synthetic spectrum, redrawn until they fall inside the input range."""
    amplitudes = np.empty(0)
    while len(amplitudes) < count:
        peak = rng.uniform(size=count) < PHOTOPEAK_FRACTION
        energies = np.where(peak, PHOTON_KEV, compton_energies(rng, count))
        # resolution scales as one over the square root of the energy
        sigma = RESOLUTION_FWHM / FWHM_PER_SIGMA * np.sqrt(PHOTON_KEV * energies)
        smeared = energies + sigma * rng.standard_normal(count)
        volts = smeared / PHOTON_KEV * PHOTOPEAK_INPUT
        inside = (volts >= INPUT_RANGE[0]) & (volts <= INPUT_RANGE[1])
        amplitudes = np.concatenate([amplitudes, volts[inside]])
    return amplitudes[:count]


def poisson_arrivals(rng, rate, count):
    ticks = np.round((LEAD_IN + np.cumsum(rng.exponential(1.0 / rate, count))) / GRID).astype(np.int64)
    # two arrivals on one grid point would give the drive two values at one time
    order = np.arange(count)
    ticks = np.maximum.accumulate(ticks - order) + order
    return ticks * GRID


def drive_points(arrivals, amplitudes):
    """Corners of the summed drive, one flat-topped pulse of height A per arrival."""
    offsets = np.array([0.0, EDGE, RISE, RISE + EDGE])
    shape = np.array([0.0, 1.0, 1.0, 0.0])
    corners = np.unique(np.round((arrivals[:, None] + offsets).ravel() / 1e-13) * 1e-13)
    drive = np.zeros_like(corners)
    for arrival, amplitude in zip(arrivals, amplitudes):
        first, last = np.searchsorted(corners, [arrival - 1e-13, arrival + RISE + EDGE + 1e-13])
        drive[first:last] += amplitude * np.interp(corners[first:last], arrival + offsets, shape)
    return corners, drive


def deck(title, card, arrivals, amplitudes, stop):
    corners, drive = drive_points(arrivals, amplitudes)
    points = " ".join(f"{time:.15g} {value:.9g}" for time, value in zip(corners, drive))
    lines = "\n".join(f"+ {line}" for line in textwrap.wrap(points, 200))
    # a pwl current source loses its later corners once it lands on one a rounding off, and a pulse's charge
    # with them, so a pwl voltage drives a transconductance
    return f"""{title}
.include {card}
vbaseline vbl 0 {BASELINE_V}
vdrive drive 0 pwl(0 0
{lines}
+ )
gdetector vbl in drive 0 {DRIVE_GM:.6g}
cdetector in vbl {DETECTOR_C:.6g}
rdetector in vbl {DECAY / DETECTOR_C:.6g}
nchannel in out vbl channel
cline out 0 20p
* at the default trtol peak heights are 0.3 mV off a run ten times tighter, at 0.03 within 0.03 mV
.options reltol=1e-4 trtol=0.03
.control
tran {MAX_STEP:.6g} {stop:.9g}
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata waves.txt v(in) v(out)
.endc
.end
"""


def simulate(work, name, text):
    run_dir = work / name
    run_dir.mkdir(parents=True, exist_ok=True)
    osdi = ROOT / "build" / "model" / "shaper.osdi"
    if not osdi.is_file():
        raise SimulationError("build/model/shaper.osdi is missing")
    (run_dir / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (run_dir / "run.sp").write_text(text)
    with open(run_dir / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    # ngspice only warns about a model parameter that it does not know, and runs on with the default
    failed = [line.strip() for line in (run_dir / "run.log").read_text(errors="replace").splitlines()
              if line.lower().startswith("error") or "unable to open" in line.lower()
              or "unrecognized parameter" in line.lower()]
    if result.returncode != 0 or failed:
        where = run_dir.resolve().relative_to(ROOT) if run_dir.resolve().is_relative_to(ROOT) else run_dir
        raise SimulationError(f"ngspice failed in {where}: {failed[0] if failed else f'exit {result.returncode}'}")
    return read_wrdata(run_dir / "waves.txt", ["v(in)", "v(out)"])


def check_input(waves, arrivals, amplitudes):
    """Largest error of the delivered input steps over the pulses that rise alone, as a fraction."""
    steps = input_steps(waves["time"], waves["v(in)"], arrivals, RISE + EDGE, DECAY, BASELINE_V)
    gap = np.diff(arrivals)
    alone = np.concatenate([[True], gap > RISE + EDGE]) & np.concatenate([gap > RISE + EDGE, [True]])
    # a step of charge A C that decays while it rises
    expected = amplitudes * DECAY / RISE * (np.exp(-EDGE / 2 / DECAY) - np.exp(-(RISE + EDGE / 2) / DECAY))
    error = np.max(np.abs(steps[alone] / expected[alone] - 1))
    if error > 1e-3:
        raise MeasureError(f"the input steps are off by up to {error * 100:.2f}%, so the drive lost a corner")
    return error


def run_linearity(card, work):
    amplitudes = np.linspace(*INPUT_RANGE, LINEARITY_AMPLITUDES)
    arrivals = LEAD_IN + LINEARITY_SPACING * np.arange(LINEARITY_AMPLITUDES)
    stop = arrivals[-1] + LINEARITY_SPACING
    waves = simulate(work, "linearity", deck("linearity, isolated pulses through the model", card,
                                             arrivals, amplitudes, stop))
    input_error = check_input(waves, arrivals, amplitudes)
    train = measure_train(waves["time"], waves["v(out)"], arrivals, WINDOW)
    if np.any(train.lost):
        raise MeasureError(f"{np.count_nonzero(train.lost)} isolated pulses gave no peak")
    full = measure_pulse(waves["time"], waves["v(in)"], waves["v(out)"], arrivals[-1],
                         stop=arrivals[-1] + LINEARITY_SPACING - 1e-6, baseline_window=1e-6)
    gain, offset = np.polyfit(amplitudes, train.heights, 1)
    return {
        "amplitudes": amplitudes,
        "heights": train.heights,
        "inl_pct": inl_percent(amplitudes, train.heights),
        "gain": gain,
        "offset_mv": offset * 1e3,
        "fullscale_mv": train.heights[-1] * 1e3,
        "peaking_ns": full.peaking_ns,
        "tail_pct": full.tail_pct,
        "input_error_pct": input_error * 100,
        "simulated_ms": stop * 1e3,
    }


def run_rate(card, work, rate, amplitudes, arrivals, isolated, peak_window):
    stop = arrivals[-1] + TRAIL
    title = f"spectrum at {rate_name(rate)} through the model"
    waves = simulate(work, f"rate_{rate:.0f}", deck(title, card, arrivals, amplitudes, stop))
    input_error = check_input(waves, arrivals, amplitudes)
    train = measure_train(waves["time"], waves["v(out)"], arrivals, WINDOW)
    lost, distorted = pileup_classes(train.heights, isolated, DISTORTION)
    return {
        "heights": train.heights,
        "peak": photopeak(train.heights, *peak_window),
        "lost_pct": 100 * np.mean(lost),
        "distorted_pct": 100 * np.mean(distorted),
        "input_error_pct": input_error * 100,
        "simulated_ms": stop * 1e3,
    }


def plot(path, isolated, spectra):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    top = max([np.max(isolated)] + [np.nanmax(result["heights"]) for result in spectra.values()])
    edges = np.arange(0.0, top + HISTOGRAM_BIN, HISTOGRAM_BIN) * 1e3
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.hist(isolated * 1e3, bins=edges, histtype="stepfilled", color="0.8", label="isolated")
    for (rate, result), color in zip(spectra.items(), ("tab:blue", "tab:red")):
        found = result["heights"][~np.isnan(result["heights"])]
        axes.hist(found * 1e3, bins=edges, histtype="step", color=color, label=rate_name(rate))
    axes.set_yscale("log")
    axes.set_xlabel("peak height at out above the baseline (mV)")
    axes.set_ylabel(f"pulses per {HISTOGRAM_BIN * 1e3:.0f} mV")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def rate_name(rate):
    return f"{rate / 1e6:g} Mcps" if rate >= 1e6 else f"{rate / 1e3:g} kcps"


def write_record(path, options, card_text, linearity, spectra, isolated_peak, failures, pulses, plotted):
    rates = " and ".join(rate_name(rate) for rate in RATES)
    lines = [
        f"Generated by benches/spectrum.py (`make spectrum`) from the model card of {options.corner}, which the "
        f"model bench fits to the extracted core. Do not edit.",
        "",
        "# Pulse-height spectra with the model",
        "",
        f"Every figure here comes from the behavioural model (model/shaper.va) in ngspice, with the model card "
        f"that the model bench fitted at {options.corner} to the channel with the extracted core at the default "
        f"trim code 10. The detector's open-circuit voltage at in comes from a 2 ns current pulse into an RC of "
        f"1 us, so each pulse rises in 2 ns and decays with tau = 1 us. Its amplitude is the charge over the "
        f"capacitance, and out carries 20 pF. Peak heights are taken above the baseline before the first pulse, "
        f"from each arrival to {WINDOW * 1e9:.0f} ns later or to the next arrival.",
        "",
        "## Source",
        "",
        "| quantity | value |",
        "|---|---|",
        f"| photopeak | {PHOTON_KEV:.0f} keV, Gaussian, {RESOLUTION_FWHM * 100:.0f}% FWHM (LYSO) |",
        f"| Compton continuum | Klein-Nishina recoil energies up to the 340.7 keV edge, resolution as 1/sqrt(E) |",
        f"| photopeak fraction | {PHOTOPEAK_FRACTION:.2f} of all pulses |",
        f"| scale | {PHOTON_KEV:.0f} keV at {PHOTOPEAK_INPUT * 1e3:.0f} mV input, pulses outside "
        f"{INPUT_RANGE[0] * 1e3:.0f} to {INPUT_RANGE[1] * 1e3:.0f} mV redrawn |",
        f"| count rates | {rates}, Poisson arrivals |",
        f"| pulses | {pulses} per rate, the same amplitudes at each rate |",
        f"| seeds | amplitudes {SEEDS['energies']}, arrivals {SEEDS['arrivals']} plus the rate's index |",
        "",
        f"The two rates bracket the load of one channel. At 100 kcps the mean spacing of 10 us is some thirty "
        f"times the {WINDOW * 1e9:.0f} ns that a pulse occupies, so pile-up is rare and the spectrum should match "
        f"the isolated one. At 1 Mcps, a heavily loaded channel as in beam, when prompt gammas add to the "
        f"annihilation photons, the mean spacing is about three pulse lengths and pile-up shows.",
        "",
        "## Linearity",
        "",
        f"{LINEARITY_AMPLITUDES} isolated pulses from {INPUT_RANGE[0] * 1e3:.0f} to {INPUT_RANGE[1] * 1e3:.0f} mV, "
        f"{LINEARITY_SPACING * 1e6:.0f} us apart. The INL is the largest deviation from the least-squares line over "
        f"the {FULL_SCALE * 1e3:.0f} mV output full scale. The isolated spectrum below maps each drawn amplitude "
        f"through these heights.",
        "",
    ]
    if "linearity" in failures:
        lines += [f"The linearity run failed: {failures['linearity']}", ""]
    else:
        lines += [
            "| figure | value |",
            "|---|---|",
            f"| INL over full scale | {linearity['inl_pct']:.3f}% |",
            f"| gain, out over in | {linearity['gain']:.4f} |",
            f"| offset of the fitted line | {linearity['offset_mv']:.3f} mV |",
            f"| height at {INPUT_RANGE[1] * 1e3:.0f} mV input | {linearity['fullscale_mv']:.2f} mV |",
            f"| peaking time at {INPUT_RANGE[1] * 1e3:.0f} mV input | {linearity['peaking_ns']:.1f} ns |",
            f"| tail from 500 ns after the peak | {linearity['tail_pct']:.2f}% |",
            "",
            "The model holds no amplitude nonlinearity below its soft output limits, so its INL stands for the "
            "integration and the measurement, not for the transistors.",
            "",
        ]
    lines += [
        "## Spectra",
        "",
        f"A pulse is lost when the next one arrives while it still rises, or when it shows no rise of its own on "
        f"the falling edge of another. A pulse is distorted when its height lies more than {DISTORTION * 1e3:.1f} mV "
        f"(1% of full scale) from its isolated height. The photopeak is a Gaussian on a straight background fitted "
        f"to the histogram within {PEAK_WINDOW * RESOLUTION_FWHM * 100:.0f}% of the isolated photopeak's position on "
        f"either side. "
        f"Shift and broadening are against the isolated spectrum of the same amplitudes.",
        "",
        "| spectrum | lost | distorted | photopeak | FWHM | shift | broadening | pulses in the photopeak |",
        "|---|---|---|---|---|---|---|---|",
    ]
    reference = isolated_peak.get("peak")
    if reference is None:
        lines.append("| isolated | | | failed | failed | | | failed |")
    else:
        lines.append(f"| isolated | | | {reference.centre * 1e3:.1f} mV | {reference.fwhm * 1e3:.1f} mV "
                     f"({100 * reference.fwhm / reference.centre:.1f}%) | | | {reference.events:.0f} |")
    for rate in RATES:
        name = rate_name(rate)
        if name in failures:
            lines.append(f"| {name} | failed | failed | failed | failed | failed | failed | failed |")
            continue
        result = spectra[rate]
        peak = result["peak"]
        shift = broadening = ""
        if reference is not None:
            shift = f"{(peak.centre - reference.centre) * 1e3:+.1f} mV"
            broadening = f"{(peak.fwhm - reference.fwhm) * 1e3:+.1f} mV"
        lines.append(f"| {name} | {result['lost_pct']:.1f}% | {result['distorted_pct']:.1f}% | "
                     f"{peak.centre * 1e3:.1f} ± {peak.centre_error * 1e3:.1f} mV | "
                     f"{peak.fwhm * 1e3:.1f} ± {peak.fwhm_error * 1e3:.1f} mV ({100 * peak.fwhm / peak.centre:.1f}%) | "
                     f"{shift} | {broadening} | {peak.events:.0f} |")
    lines += [
        "",
        "The errors are one sigma of the fit, and the pulses in the photopeak are the fitted Gaussian's area.",
        "",
    ]
    if plotted:
        lines += ["The figure overlays the spectra at both rates on the isolated one.", "",
                  "![pulse-height spectra](spectrum.png)", ""]
    lines += [
        "## Runs",
        "",
        "| run | simulated | input steps | result |",
        "|---|---|---|---|",
    ]
    runs = [("linearity", linearity)] + [(rate_name(rate), spectra.get(rate)) for rate in RATES]
    names = [name for name, _ in runs]
    for name in failures:
        if name not in names:
            lines.append(f"| {name} | | | failed: {failures[name]} |")
    for name, result in runs:
        if name in failures:
            lines.append(f"| {name} | | | failed: {failures[name]} |")
        else:
            lines.append(f"| {name} | {result['simulated_ms']:.2f} ms | within {result['input_error_pct']:.3f}% "
                         f"| completed |")
    lines += [
        "",
        "The input steps column is the largest error of the step that each lone pulse delivered at in, against "
        "the charge that the drive put in.",
        "",
        "## Model card",
        "",
        "```",
        card_text.strip(),
        "```",
        "",
    ]
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--card", required=True, type=Path, help="model card that the model bench wrote")
    parser.add_argument("--corner", default="tt_25C_1v80")
    parser.add_argument("--bench-status", type=int, default=0, help="exit status of the model bench")
    parser.add_argument("--pulses", type=int, default=PULSES)
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "spectrum.md")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "spectrum.png")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "spectrum")
    options = parser.parse_args()

    failures = {}
    if options.bench_status != 0:
        failures["model bench"] = f"exit status {options.bench_status}"
    try:
        card_text = options.card.read_text()
        card = options.card.resolve()
    except OSError as error:
        failures["model card"] = str(error)
        card_text, card = "(no card)", None

    amplitudes = draw_amplitudes(np.random.default_rng(SEEDS["energies"]), options.pulses)

    linearity = None
    isolated = None
    isolated_peak = {"window": (0.0, 0.0)}
    spectra = {}
    if card is not None:
        try:
            linearity = run_linearity(card, options.work)
        except (SimulationError, MeasureError, OSError) as error:
            failures["linearity"] = str(error)
    else:
        failures["linearity"] = "no model card"

    if linearity is not None:
        isolated = np.interp(amplitudes, linearity["amplitudes"], linearity["heights"])
        centre = np.interp(PHOTOPEAK_INPUT, linearity["amplitudes"], linearity["heights"])
        half = PEAK_WINDOW * RESOLUTION_FWHM * centre
        isolated_peak["window"] = (centre - half, centre + half)
        try:
            isolated_peak["peak"] = photopeak(isolated, *isolated_peak["window"])
        except MeasureError as error:
            failures["isolated"] = str(error)

    for index, rate in enumerate(RATES):
        name = rate_name(rate)
        if isolated is None:
            failures[name] = "no isolated heights to compare with"
            continue
        arrivals = poisson_arrivals(np.random.default_rng(SEEDS["arrivals"] + index), rate, options.pulses)
        try:
            spectra[rate] = run_rate(card, options.work, rate, amplitudes, arrivals, isolated,
                                     isolated_peak["window"])
        except (SimulationError, MeasureError, OSError) as error:
            failures[name] = str(error)

    options.record.parent.mkdir(parents=True, exist_ok=True)
    # a stale plot would stand beside a record of failed runs
    options.plot.unlink(missing_ok=True)
    if isolated is not None:
        plot(options.plot, isolated, spectra)
    write_record(options.record, options, card_text, linearity, spectra, isolated_peak, failures, options.pulses,
                 isolated is not None)
    for name, reason in failures.items():
        print(f"error: {name}: {reason}")
    print(f"wrote {options.record}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
