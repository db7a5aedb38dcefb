import math
from dataclasses import dataclass
from pathlib import Path

import pytest
from scipy import integrate

from benchrun import CASES, ROOT, close, deck, ngspice, parse, run_bench
from dumpling_bias import models, spec
from dumpling_bias.errors import DesignError

PULSE = ROOT / "benches/pulse.sp"
NOISE = ROOT / "benches/noise.sp"
PULSE_FIGURES = ("peaking_ns", "gain_mv_fc", "trim", "gtrim")
NOISE_FIGURES = ("enc_e", "onoise_uv", "gain_mv_fc", "trim", "gtrim")

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
PULSE_CENTRE = 0.5e-9  # s after the start of the 1 ns injection
C_DET = 12e-12

# IDEAL CHANNELS
@dataclass(frozen=True)
class Ideal:
    path: Path
    stages: int  # RC stages after the CR
    tau_base: float  # ns
    tau_step: float  # ns per trim step
    gain: float
    c_f: float = 0.6e-12
    r_series: float = 50.0
    r_parallel: float = 2e6


CRRC2 = Ideal(CASES / "ideal_crrc2.spice", stages=2, tau_base=51, tau_step=2.5, gain=18.4)
CRRC = Ideal(CASES / "ideal_crrc.spice", stages=1, tau_base=102, tau_step=5, gain=13.5)


def tau(ideal, trim, temp=27.0):
    return 1e-9 * (ideal.tau_base + ideal.tau_step * trim) * (1 + 2e-3 * (temp - 27))


def peak_fraction(stages):
    """Peak of the CR-RC^n step response, n^n e^-n / n!."""
    return stages ** stages * math.exp(-stages) / math.factorial(stages)


def peaking_ns(ideal, trim, temp=27.0):
    return 1e9 * (ideal.stages * tau(ideal, trim, temp) + PULSE_CENTRE)


def shaper_gain(ideal, gtrim, temp=27.0, gain=None):
    return (ideal.gain if gain is None else gain) * (1 - 0.04 * gtrim) * (1 - 1e-3 * (temp - 27))


def gain_mv_fc(ideal, gtrim, temp=27.0, gain=None):
    volts_per_coulomb = peak_fraction(ideal.stages) / ideal.c_f * shaper_gain(ideal, gtrim, temp, gain)
    return 1e-12 * volts_per_coulomb


def output_noise(ideal, trim, temp=27.0, c_det=C_DET, band=(100.0, 1e9)):
    """rms noise at the shaper output per unit shaper gain, in V, from the transfer functions."""
    four_kt = 4 * BOLTZMANN * (temp + 273.15)
    time_constant = tau(ideal, trim, temp)

    def density(frequency):
        s = 2j * math.pi * frequency
        shaper = abs(s * time_constant / (1 + s * time_constant) ** (ideal.stages + 1)) ** 2
        series = four_kt * ideal.r_series * abs(1 + c_det / ideal.c_f + 1 / (s * ideal.r_parallel * ideal.c_f)) ** 2
        parallel = four_kt / ideal.r_parallel / abs(s * ideal.c_f) ** 2
        return shaper * (series + parallel)

    # One decade at a time, because the band spans many decades around a narrow peak.
    low, high = math.log10(band[0]), math.log10(band[1])
    edges = sorted({low, high, *range(math.ceil(low), math.floor(high) + 1)})
    power = sum(integrate.quad(lambda u: density(10 ** u) * 10 ** u * math.log(10), start, stop)[0]
                for start, stop in zip(edges, edges[1:]))
    return math.sqrt(power)


def enc_e(ideal, trim, temp=27.0, c_det=C_DET):
    return output_noise(ideal, trim, temp, c_det) * ideal.c_f / peak_fraction(ideal.stages) / ELECTRON


# HAND VALUES
def test_numerical_enc_matches_the_closed_form():
    # CR-RC^2 over the whole band, ENC^2 = (e_n^2 C^2 / (32 tau) + i_n^2 tau 3 / 32) / (2 e^-2)^2.
    # The closed form leaves out the series noise that Rparallel lifts at low
    # frequency, which is far below the tolerance here.
    time_constant, four_kt = tau(CRRC2, 3), 4 * BOLTZMANN * 300.15
    c_total = C_DET + CRRC2.c_f
    closed = math.sqrt((four_kt * CRRC2.r_series * c_total ** 2 / (32 * time_constant)
                        + four_kt / CRRC2.r_parallel * time_constant * 3 / 32)) / (2 * math.exp(-2)) / ELECTRON
    numerical = output_noise(CRRC2, 3, band=(1e-3, 1e13)) * CRRC2.c_f / peak_fraction(2) / ELECTRON
    assert close(numerical, closed, 1e-4)
    assert close(closed, 248.08, 1e-3)


def test_peak_fractions():
    assert close(peak_fraction(2), 0.2707, 1e-3)
    assert close(peak_fraction(1), 0.3679, 1e-3)


# PULSE BENCH
def test_crrc2_pulse_against_hand_values(tmp_path):
    figures = run_bench(PULSE, CRRC2.path, PULSE_FIGURES, tmp_path)
    assert (figures["trim"], figures["gtrim"]) == (3, 1)
    assert close(figures["peaking_ns"], peaking_ns(CRRC2, 3), 0.02)
    assert close(figures["gain_mv_fc"], gain_mv_fc(CRRC2, 1), 0.005)


def test_crrc_pulse_peaks_at_tau(tmp_path):
    figures = run_bench(PULSE, CRRC.path, PULSE_FIGURES, tmp_path)
    assert (figures["trim"], figures["gtrim"]) == (3, 1)
    assert close(figures["peaking_ns"], peaking_ns(CRRC, 3), 0.02)
    assert close(figures["gain_mv_fc"], gain_mv_fc(CRRC, 1), 0.005)


@pytest.mark.parametrize("temp, gtrim", [(-40, 2), (85, 0)])
def test_peaking_code_found_at_27c_and_gain_code_at_the_corner(tmp_path, temp, gtrim):
    # At 85 C the peaking search would stop at trim 1, and the gain search at 27 C would give gtrim 1.
    figures = run_bench(PULSE, CRRC2.path, PULSE_FIGURES, tmp_path, temp=temp)
    assert (figures["trim"], figures["gtrim"]) == (3, gtrim)
    assert close(figures["peaking_ns"], peaking_ns(CRRC2, 3, temp), 0.02)
    assert close(figures["gain_mv_fc"], gain_mv_fc(CRRC2, gtrim, temp), 0.005)


@pytest.mark.parametrize("peak_at_trim_3, trim", [(118.5, 3), (121.5, 2)])
def test_peaking_bit_just_inside_and_just_past_120_ns(tmp_path, peak_at_trim_3, trim):
    base = (peak_at_trim_3 - 1e9 * PULSE_CENTRE) / 2 - 3 * CRRC2.tau_step
    figures = run_bench(PULSE, CRRC2.path, PULSE_FIGURES, tmp_path, params={"ideal_tau_base": base})
    assert figures["trim"] == trim


@pytest.mark.parametrize("gain_at_gtrim_1, gtrim", [(7.81, 1), (7.79, 0)])
def test_gain_bit_just_inside_and_just_past_7_8(tmp_path, gain_at_gtrim_1, gtrim):
    gain = CRRC2.gain * gain_at_gtrim_1 / gain_mv_fc(CRRC2, 1)
    figures = run_bench(PULSE, CRRC2.path, PULSE_FIGURES, tmp_path, params={"ideal_gain": gain})
    assert (figures["trim"], figures["gtrim"]) == (3, gtrim)


def test_vanishing_pulse_still_gives_finite_figures(tmp_path):
    faint = CRRC2.gain * 1e-6
    pulse = run_bench(PULSE, CRRC2.path, PULSE_FIGURES, tmp_path / "pulse", params={"ideal_gain": faint})
    assert (pulse["trim"], pulse["gtrim"]) == (3, 0)
    assert close(pulse["peaking_ns"], peaking_ns(CRRC2, 3), 0.02)
    assert close(pulse["gain_mv_fc"], gain_mv_fc(CRRC2, 0, gain=faint), 0.005)

    # The noise shrinks with the gain, so the ENC stays where it was.
    noise = run_bench(NOISE, CRRC2.path, NOISE_FIGURES, tmp_path / "noise", params={"ideal_gain": faint})
    assert close(noise["enc_e"], enc_e(CRRC2, 3), 0.01)


# NOISE BENCH
@pytest.mark.parametrize("ideal", [CRRC2, CRRC], ids=["crrc2", "crrc"])
def test_enc_against_hand_value(tmp_path, ideal):
    figures = run_bench(NOISE, ideal.path, NOISE_FIGURES, tmp_path)
    assert (figures["trim"], figures["gtrim"]) == (3, 1)
    assert close(figures["gain_mv_fc"], gain_mv_fc(ideal, 1), 0.005)
    assert close(figures["enc_e"], enc_e(ideal, 3), 0.01)
    assert close(figures["onoise_uv"], 1e6 * output_noise(ideal, 3) * shaper_gain(ideal, 1), 0.01)


def test_c_det_given_by_signoff_overrides_the_bench_default(tmp_path):
    figures = run_bench(NOISE, CRRC2.path, NOISE_FIGURES, tmp_path, params={"c_det": "3p"})
    assert close(figures["enc_e"], enc_e(CRRC2, 3, c_det=3e-12), 0.01)
    assert not close(figures["enc_e"], enc_e(CRRC2, 3), 0.2)


def test_enc_follows_the_corner_temperature(tmp_path):
    figures = run_bench(NOISE, CRRC2.path, NOISE_FIGURES, tmp_path, temp=85)
    assert (figures["trim"], figures["gtrim"]) == (3, 0)
    assert close(figures["enc_e"], enc_e(CRRC2, 3, temp=85), 0.01)


# TEMPERATURE SWITCH
def test_temperature_switch_matches_a_direct_run(tmp_path):
    # Same steps as the benches: the corner temperature read from temper,
    # then option temp to 27 C and back.
    specification = spec.load(ROOT / "signoff/pad_channel.limits.toml")
    circuit = [f'.include "{ROOT / "cells/bias_gen.spice"}"',
               "Vdd vdd 0 dc {vdd}", "Vss vss 0 0",
               "Xdut vdd vss isrc_fold isrc_rep isnk_load isnk_v0 isnk_a1 isnk_a2 isnk_a3 bias_gen",
               "Vfold isrc_fold load_fold 0",
               "XLfold load_fold load_fold vss vss sky130_fd_pr__nfet_01v8 w=5 l=2",
               "Vload load_load isnk_load 0",
               "XLload load_load load_load vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1",
               "Btemper corner_temp 0 v=temper"]
    probes = "let iref_{0} = i(vload)\nlet gm_{0} = @m.xdut.xmpa_0.msky130_fd_pr__pfet_01v8[gm]\nprint iref_{0} gm_{0}"
    switched = ["* temperature switch", models.header(specification.corner("ss_cold")), *circuit, ".control",
                "op", "let found_temp = v(corner_temp)", 'set corner_temp = "$&found_temp"', probes.format("start"),
                "option temp=27", "op", probes.format("room"),
                "option temp=$corner_temp", "op", probes.format("back"), ".endc", ".end"]
    direct = ["* direct 27 C", models.header(specification.corner("ss")), *circuit, ".control",
              "op", probes.format("direct"), ".endc", ".end"]
    names = [f"{quantity}_{step}" for step in ("start", "room", "back") for quantity in ("iref", "gm")]
    values = parse(ngspice("\n".join(switched) + "\n", tmp_path / "switched"), names)
    values.update(parse(ngspice("\n".join(direct) + "\n", tmp_path / "direct"), ["iref_direct", "gm_direct"]))

    for quantity in ("iref", "gm"):
        assert close(values[f"{quantity}_room"], values[f"{quantity}_direct"], 1e-9)
        assert close(values[f"{quantity}_back"], values[f"{quantity}_start"], 1e-9)
    assert not close(values["iref_room"], values["iref_start"], 0.05)


# HELPER FAILURES
def test_missing_figure_fails(tmp_path):
    with pytest.raises(DesignError, match="no value for enc_e"):
        run_bench(PULSE, CRRC2.path, ("peaking_ns", "enc_e"), tmp_path)


def test_ngspice_error_fails_even_with_every_figure_printed(tmp_path):
    with pytest.raises(DesignError, match="ngspice failed"):
        run_bench(CASES / "bench_with_error.sp", CRRC2.path, PULSE_FIGURES, tmp_path)


@pytest.mark.parametrize("text, reason", [
    ("peaking_ns = 1.17e+02\n", "no value for gain_mv_fc"),
    ("peaking_ns = 1.17e+02\ngain_mv_fc = 7.9x\n", "not a number"),
    ("peaking_ns = 1.17e+02\ngain_mv_fc = nan\n", "not finite"),
    ("peaking_ns = 1.17e+02\ngain_mv_fc = inf\n", "not finite"),
    ("peaking_ns = 1.22e+02\npeaking_ns = 1.17e+02\ngain_mv_fc = 7.9\n", "more than once"),
    ("", "no value for peaking_ns"),
])
def test_garbled_or_missing_print_fails(text, reason):
    with pytest.raises(DesignError, match=reason):
        parse(text, ("peaking_ns", "gain_mv_fc"))


def test_printed_figures_are_read():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\npeaking_ns = 1.171160e+02\ngain_mv_fc = 7.968385e+00\n"
    assert parse(text, ("peaking_ns", "gain_mv_fc")) == {"peaking_ns": 117.116, "gain_mv_fc": 7.968385}


def test_bench_without_cell_include_fails(tmp_path):
    bench = tmp_path / "pulse.sp"
    bench.write_text("* pulse\nVdd vdd 0 1.8\n.end\n")
    with pytest.raises(DesignError, match="no include"):
        deck(bench, CRRC2.path)


def test_missing_bench_or_netlist_fails(tmp_path):
    with pytest.raises(DesignError, match="can't be read"):
        deck(tmp_path / "none.sp", CRRC2.path)
    with pytest.raises(DesignError, match="netlist not found"):
        deck(PULSE, tmp_path / "none.spice")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DesignError, match="ngspice not found"):
        run_bench(PULSE, CRRC2.path, PULSE_FIGURES, tmp_path)
