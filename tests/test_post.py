"""Post mode tests on files laid out as the decks write them."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fukuro.post import main

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
Z0 = 50.0


def write_table(path, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = []
    data = []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in np.column_stack(data):
        lines.append(" " + "".join(f"{value: .8e}" + " " for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_params(path, params):
    path.write_text("".join(f"{name} {value}\n" for name, value in params.items()))


def run(bench, folder, capsys):
    code = main([bench], {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"})
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        match = FIGURE.match(line)
        if match:
            assert match.group(1) not in figures
            figures[match.group(1)] = float(match.group(2))
    return code, figures, captured


def uneven_time(stop, shortest, longest, seed=5):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(2 * stop / shortest) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# Front end
def frontend_folder(folder, amplitude=0.1):
    time = uneven_time(1.2e-6, 0.5e-9, 3e-9)
    output = amplitude * np.cos(2 * np.pi * 2e6 * time + 0.7) + 0.02 * np.cos(2 * np.pi * 4e6 * time)
    write_table(folder / "frontend.dat", [("time", time), ("vout", output)])
    write_params(folder / "params.txt", {"f_if": 2e6, "vs_peak": 1e-4, "t_start": 1e-7, "t_period": 5e-7})


def test_frontend_gain_from_half_the_emf(tmp_path, capsys):
    frontend_folder(tmp_path)
    code, figures, _ = run("frontend", tmp_path, capsys)
    assert code == 0
    assert figures == {"gain_db": pytest.approx(20 * math.log10(0.1 / 5e-5), abs=0.01)}


def test_frontend_prints_both_windows(tmp_path, capsys):
    frontend_folder(tmp_path)
    code, _, captured = run("frontend", tmp_path, capsys)
    assert code == 0
    assert "gain 66.020 dB from 0.1 us, 66.020 dB one IF period later" in captured.out


def test_frontend_output_still_settling_fails(tmp_path, capsys):
    # The first window's tone is 2% weaker, 0.18 dB
    time = uneven_time(1.2e-6, 0.5e-9, 3e-9)
    amplitude = np.where(time < 6e-7, 0.098, 0.1)
    output = amplitude * np.cos(2 * np.pi * 2e6 * time)
    write_table(tmp_path / "frontend.dat", [("time", time), ("vout", output)])
    write_params(tmp_path / "params.txt", {"f_if": 2e6, "vs_peak": 1e-4, "t_start": 1e-7, "t_period": 5e-7})
    code, figures, captured = run("frontend", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "has not settled" in captured.err


def test_frontend_record_shorter_than_two_windows_fails(tmp_path, capsys):
    frontend_folder(tmp_path)
    write_params(tmp_path / "params.txt", {"f_if": 2e6, "vs_peak": 1e-4, "t_start": 3e-7, "t_period": 5e-7})
    code, figures, captured = run("frontend", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "shorter than one window period" in captured.err


def test_frontend_missing_column_fails_without_figure(tmp_path, capsys):
    frontend_folder(tmp_path)
    text = (tmp_path / "frontend.dat").read_text().replace("vout", "vx  ", 1)
    (tmp_path / "frontend.dat").write_text(text)
    code, figures, captured = run("frontend", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "no column vout" in captured.err


def test_frontend_missing_param_fails(tmp_path, capsys):
    frontend_folder(tmp_path)
    write_params(tmp_path / "params.txt", {"f_if": 2e6, "vs_peak": 1e-4, "t_start": 1e-7})
    code, figures, captured = run("frontend", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "lacks t_period" in captured.err


def test_frontend_garbled_line_fails(tmp_path, capsys):
    frontend_folder(tmp_path)
    with open(tmp_path / "frontend.dat", "a") as handle:
        handle.write(" 1.3e-6\n")
    code, figures, captured = run("frontend", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "fields for 2 columns" in captured.err


# S11
S11_LOADS = {2.40e9: 100.0, 2.44e9: 20.0, 2.48e9: 60.0 + 10j}


def s11_folder(folder, frequencies, shared=False):
    """Write one record a tone, or with shared=True one multi-tone record."""
    time = uneven_time(27e-9, 1e-12, 6e-12)
    voltage = np.zeros_like(time)
    current = np.zeros_like(time)
    for index, frequency in enumerate(frequencies, start=1):
        load = S11_LOADS[frequency]
        phasor = np.exp(2j * np.pi * frequency * time) / (Z0 + load)
        if not shared:
            voltage = np.zeros_like(time)
            current = np.zeros_like(time)
        voltage += np.real(load * phasor)
        current += np.real(phasor)
        if not shared:
            write_table(folder / f"s11_{index}.dat", [("time", time), ("vpin", voltage), ("ipin", current)])
    if shared:
        write_table(folder / "s11.dat", [("time", time), ("vpin", voltage), ("ipin", current)])
    params = {"n_tones": len(frequencies), "z0": Z0, "t_start": 1e-9, "t_period": 25e-9}
    params.update({f"f_{index}": frequency for index, frequency in enumerate(frequencies, start=1)})
    write_params(folder / "params.txt", params)


@pytest.mark.parametrize("frequencies", [[2.40e9, 2.44e9, 2.48e9], [2.48e9, 2.44e9, 2.40e9]])
def test_s11_reports_the_worst_point(tmp_path, capsys, frequencies):
    s11_folder(tmp_path, frequencies)
    code, figures, captured = run("s11", tmp_path, capsys)
    assert code == 0
    assert figures == {"s11_max_db": pytest.approx(20 * math.log10(30 / 70), abs=0.02)}
    assert "2.4000 GHz  S11 -9.54 dB" in captured.out
    assert "2.4800 GHz  S11 -17.85 dB" in captured.out
    assert "worst at 2.4400 GHz" in captured.out


def test_s11_missing_run_file_fails(tmp_path, capsys):
    s11_folder(tmp_path, [2.40e9, 2.44e9, 2.48e9])
    (tmp_path / "s11_3.dat").unlink()
    code, figures, captured = run("s11", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "missing file" in captured.err and "s11_3.dat" in captured.err


def test_s11_missing_tone_frequency_fails(tmp_path, capsys):
    s11_folder(tmp_path, [2.40e9, 2.44e9])
    text = (tmp_path / "params.txt").read_text().replace("n_tones 2", "n_tones 3")
    (tmp_path / "params.txt").write_text(text)
    code, figures, captured = run("s11", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "lacks f_3" in captured.err


# Noise figure
MIXER_R = 700.0
MIXER_C = 40e-12


def mixer_folder(folder, resistance=MIXER_R, capacitance=MIXER_C, placed=None):
    """Write a running-mixer record of 2 mV across R parallel C, and the admittance the deck placed."""
    omega = 2 * np.pi * 2e6
    time = uneven_time(1.52e-6, 5e-12, 40e-12)
    phase = 0.4
    voltage = 2e-3 * np.sin(omega * time + phase)
    current = voltage / resistance + capacitance * 2e-3 * omega * np.cos(omega * time + phase)
    write_table(folder / "mixer.dat", [("time", time), ("vd", voltage), ("id", current)])
    conductance, susceptance = placed if placed else (1 / resistance, omega * capacitance)
    write_params(
        folder / "impedance.txt",
        {"f_if": 2e6, "t_start": 1e-6, "t_period": 0.5e-6, "g_placed": conductance, "b_placed": susceptance},
    )


def test_nf_from_noise_file(tmp_path, capsys):
    source_noise = 4 * 1.380649e-23 * 290 * Z0
    if_noise = (2 / math.pi) ** 2 * 0.03**2 * source_noise
    write_params(
        tmp_path / "noise.txt",
        {"rf_excess": f"{1.5 * source_noise:.9e}", "gm": 0.03, "if_noise": f"{if_noise:.9e}", "rs": Z0},
    )
    mixer_folder(tmp_path)
    code, figures, captured = run("nf", tmp_path, capsys)
    assert code == 0
    assert figures == {"nf_db": pytest.approx(10 * math.log10(6.0), abs=1e-4)}
    assert "RF noise factor 2.5 (3.98 dB)" in captured.out


def test_nf_prints_the_running_mixer_impedance(tmp_path, capsys):
    write_params(tmp_path / "noise.txt", {"rf_excess": 1e-18, "gm": 0.03, "if_noise": 1e-23, "rs": Z0})
    mixer_folder(tmp_path)
    code, _, captured = run("nf", tmp_path, capsys)
    assert code == 0

    # 700 ohm parallel 40 pF at 2 MHz is 623 - 219j ohm
    expected = 1 / complex(1 / MIXER_R, 2 * np.pi * 2e6 * MIXER_C)
    match = re.search(r"running mixer at 2 MHz: (\S+) (\S+)j ohm differential", captured.out)
    assert match
    assert float(match.group(1)) == pytest.approx(expected.real, rel=2e-3)
    assert float(match.group(2)) == pytest.approx(expected.imag, rel=2e-3)
    assert expected.imag < -200


@pytest.mark.parametrize(
    "placed, reason",
    [
        ((1 / MIXER_R, -2 * np.pi * 2e6 * MIXER_C), "placed"),
        ((2 / MIXER_R, 2 * np.pi * 2e6 * MIXER_C), "placed"),
        ((-1 / MIXER_R, 2 * np.pi * 2e6 * MIXER_C), "not positive"),
    ],
)
def test_nf_fails_where_the_placed_admittance_is_not_the_record(tmp_path, capsys, placed, reason):
    write_params(tmp_path / "noise.txt", {"rf_excess": 1e-18, "gm": 0.03, "if_noise": 1e-23, "rs": Z0})
    mixer_folder(tmp_path, placed=placed)
    code, figures, captured = run("nf", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert reason in captured.err


def test_nf_without_mixer_record_fails(tmp_path, capsys):
    write_params(tmp_path / "noise.txt", {"rf_excess": 1e-18, "gm": 0.03, "if_noise": 1e-23, "rs": Z0})
    mixer_folder(tmp_path)
    (tmp_path / "mixer.dat").unlink()
    code, figures, captured = run("nf", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "missing file" in captured.err


def test_nf_missing_name_fails(tmp_path, capsys):
    write_params(tmp_path / "noise.txt", {"rf_excess": 1e-18, "gm": 0.03, "rs": Z0})
    mixer_folder(tmp_path)
    code, figures, captured = run("nf", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "lacks if_noise" in captured.err


# Stability
UNSTABLE = np.array([[0.2, 0.3], [5.0, 0.2]], dtype=complex)
PAD = np.array([[0.0, 0.5], [0.5, 0.0]], dtype=complex)


def stability_folder(folder, frequencies, scatterings):
    for run_index, name in enumerate(["port1.dat", "port2.dat"]):
        incident = np.zeros(2, dtype=complex)
        incident[run_index] = 1.0
        columns = {"v1": [], "i1": [], "v2": [], "i2": []}
        for scattering in scatterings:
            reflected = scattering @ incident
            voltage = np.sqrt(Z0) * (incident + reflected)
            current = (incident - reflected) / np.sqrt(Z0)
            columns["v1"].append(voltage[0])
            columns["v2"].append(voltage[1])
            columns["i1"].append(current[0])
            columns["i2"].append(current[1])
        write_table(
            folder / name,
            [("frequency", np.array(frequencies))] + [(label, np.array(values)) for label, values in columns.items()],
        )
    write_params(folder / "params.txt", {"z0": Z0})


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_lnta_stability_least_mu_in_both_orders(tmp_path, capsys, order):
    frequencies = np.array([1e9, 3e9])
    scatterings = [PAD, UNSTABLE]
    stability_folder(tmp_path, frequencies[order], [scatterings[i] for i in order])
    code, figures, captured = run("lnta_stability", tmp_path, capsys)
    assert code == 0
    assert figures == {"mu_min": pytest.approx(0.96 / 1.992, rel=1e-6)}
    assert "least mu at 3 GHz" in captured.out


def test_lnta_stability_mismatched_sweeps_fail(tmp_path, capsys):
    stability_folder(tmp_path, [1e9, 3e9], [PAD, UNSTABLE])
    text = (tmp_path / "port2.dat").read_text().replace("3.00000000e+09", "4.00000000e+09")
    (tmp_path / "port2.dat").write_text(text)
    code, figures, captured = run("lnta_stability", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "different frequencies" in captured.err


def test_lnta_stability_real_current_column_fails(tmp_path, capsys):
    stability_folder(tmp_path, [1e9, 3e9], [PAD, UNSTABLE])
    lines = (tmp_path / "port1.dat").read_text().splitlines()
    trimmed = [" ".join(line.split()[:-1]) for line in lines]
    (tmp_path / "port1.dat").write_text("\n".join(trimmed) + "\n")
    code, figures, captured = run("lnta_stability", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "i2 is real" in captured.err


# Decode
def decode_folder(folder, received_bits, stop=7e-6, sent_bits=(1, 0, 1, 1), glitches=()):
    time = uneven_time(stop, 0.2e-9, 20e-9)
    changes = [2.3e-6 + index * 1e-6 for index in range(len(received_bits) + 1)]
    levels = [0] + list(received_bits)
    corner_time = [0.0]
    corner_level = [0]
    for change, before, after in zip(changes, levels, levels[1:] + [0]):
        corner_time += [change, change + 5e-9]
        corner_level += [before, after]
    data = np.interp(time, corner_time, corner_level)
    for start, end in glitches:
        inside = (time >= start) & (time <= end)
        data[inside] = 1 - data[inside]
    write_table(folder / "decode.dat", [("time", time), ("data", 1.8 * data)])
    params = {"vdd": 1.8, "bit_period": 1e-6, "t_first": 2e-6, "delay": 0.3e-6, "t_lo": 0, "n_bits": len(sent_bits)}
    params.update({f"bit_{index}": bit for index, bit in enumerate(sent_bits, start=1)})
    write_params(folder / "params.txt", params)


def test_decode_clean_pattern(tmp_path, capsys):
    decode_folder(tmp_path, [1, 0, 1, 1])
    code, figures, captured = run("decode", tmp_path, capsys)
    assert code == 0
    assert figures == {"bit_errors": 0}
    assert "sent 1011 received 1011" in captured.out


def test_decode_counts_a_flipped_bit(tmp_path, capsys):
    decode_folder(tmp_path, [1, 1, 1, 1])
    code, figures, captured = run("decode", tmp_path, capsys)
    assert code == 0
    assert figures == {"bit_errors": 1}
    assert "sent 1011 received 1111" in captured.out


def test_decode_counts_a_glitch_inside_a_bit(tmp_path, capsys):
    decode_folder(tmp_path, [1, 0, 1, 1], glitches=[(2.6e-6, 2.65e-6)])
    code, figures, captured = run("decode", tmp_path, capsys)
    assert code == 0
    assert figures == {"bit_errors": 1}
    assert "sent 1011 received 1011" in captured.out
    assert "change level in their middle half: 1" in captured.out


def test_decode_counts_a_false_one_before_the_burst(tmp_path, capsys):
    decode_folder(tmp_path, [1, 0, 1, 1], glitches=[(0.18e-6, 0.9e-6)])
    code, figures, captured = run("decode", tmp_path, capsys)
    assert code == 0
    assert figures == {"bit_errors": 1}
    assert "ones between the LO start and the burst: 1" in captured.out


def test_decode_without_lo_start_fails(tmp_path, capsys):
    decode_folder(tmp_path, [1, 0, 1, 1])
    text = (tmp_path / "params.txt").read_text().replace("t_lo 0\n", "")
    (tmp_path / "params.txt").write_text(text)
    code, figures, captured = run("decode", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "lacks t_lo" in captured.err


def test_decode_truncated_record_fails(tmp_path, capsys):
    decode_folder(tmp_path, [1, 0, 1, 1], stop=5.9e-6)
    code, figures, captured = run("decode", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "after the record ends" in captured.err


def test_decode_bit_other_than_zero_or_one_fails(tmp_path, capsys):
    decode_folder(tmp_path, [1, 0, 1, 1], sent_bits=(1, 0, 2, 1))
    code, figures, captured = run("decode", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "neither 0 nor 1" in captured.err


# Command line
def test_command_line_prints_figure_and_exits_zero(tmp_path):
    frontend_folder(tmp_path)
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_TEMP": "-40", "PATH": ""}
    result = subprocess.run(
        [sys.executable, "-m", "fukuro.post", "frontend"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr
    figure_lines = [line for line in result.stdout.splitlines() if FIGURE.match(line)]
    assert len(figure_lines) == 1 and figure_lines[0].startswith("gain_db = 66.0")


def test_command_line_fails_on_empty_folder(tmp_path):
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": ""}
    result = subprocess.run(
        [sys.executable, "-m", "fukuro.post", "decode"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert result.returncode == 1
    assert "missing file" in result.stderr
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


def test_unknown_bench_and_missing_folder_fail(capsys):
    assert main(["supply"], {"SIGNOFF_DIR": "."}) == 2
    assert main(["decode"], {}) == 1
    assert capsys.readouterr().out == ""


def test_s11_reads_every_tone_from_one_multitone_record(tmp_path, capsys):
    s11_folder(tmp_path, [2.40e9, 2.44e9, 2.48e9], shared=True)
    code, figures, captured = run("s11", tmp_path, capsys)
    assert code == 0
    assert figures == {"s11_max_db": pytest.approx(20 * math.log10(30 / 70), abs=0.02)}
    assert "2.4000 GHz  S11 -9.54 dB" in captured.out
    assert "2.4800 GHz  S11 -17.85 dB" in captured.out


def test_frontend_gain_under_decaying_offset(tmp_path, capsys):
    # The LO's start leaves a 36 mV offset at the VGA output that decays with 1.25 us
    time = uneven_time(1.2e-6, 0.5e-9, 3e-9)
    output = 0.1 * np.cos(2 * np.pi * 2e6 * time) + 0.036 * np.exp(-time / 1.25e-6)
    write_table(tmp_path / "frontend.dat", [("time", time), ("vout", output)])
    write_params(tmp_path / "params.txt", {"f_if": 2e6, "vs_peak": 1e-4, "t_start": 1e-7, "t_period": 5e-7})
    code, figures, _ = run("frontend", tmp_path, capsys)
    assert code == 0
    assert figures == {"gain_db": pytest.approx(20 * math.log10(0.1 / 5e-5), abs=0.01)}
