import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import FILES, crossings, edge_excursions


def pulse_train(levels, kicks, edges, width=3e-9, length=2e-6):
    """A level that steps half-way between edges, with a triangular kick of the given height after each edge."""
    time = [0.0]
    value = [levels[0]]
    for index, (edge, kick) in enumerate(zip(edges, kicks)):
        if index:
            middle = 0.5 * (edges[index - 1] + edge)
            time += [middle, middle + 1e-9]
            value += [levels[index - 1], levels[index]]
        time += [edge, edge + 0.5e-9, edge + 0.5e-9 + width, edge + 40e-9]
        value += [levels[index], levels[index] + kick, levels[index] + kick / 4, levels[index]]
    time.append(length)
    value.append(levels[-1])
    return np.array(time), np.array(value)


EDGES = [0.5e-6, 0.9e-6]


# crossings

def test_crossings_both_directions():
    time = np.array([0.0, 1e-6, 1.1e-6, 2e-6, 2.2e-6, 3e-6])
    az = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    assert np.allclose(crossings(time, az, 0.6), [1.05e-6, 2.1e-6])
    assert np.allclose(crossings(time, az, 0.3), [1.025e-6, 2.15e-6])


def test_crossings_none():
    with pytest.raises(ValueError):
        crossings(np.array([0.0, 1.0, 2.0]), np.array([0.0, 0.1, 0.0]), 0.6)


# excursion around the edges

@pytest.mark.parametrize("kicks", [(5e-3, -8e-3), (-8e-3, 5e-3)])
def test_largest_excursion_keeps_sign(kicks):
    time, value = pulse_train((1.0, 1.0), kicks, EDGES)
    worst, each = edge_excursions(time, value, EDGES)
    assert worst == pytest.approx(8e-3, abs=1e-9)
    assert np.allclose(each, kicks, atol=1e-9)


def test_excursion_from_local_level():
    # the level rises by 3 mV between the edges, which is no kick
    time, value = pulse_train((1.0, 1.003), (1e-3, 2e-3), EDGES)
    worst, each = edge_excursions(time, value, EDGES)
    assert np.allclose(each, [1e-3, 2e-3], atol=1e-9)
    assert worst == pytest.approx(2e-3, abs=1e-9)


def test_excursion_ignores_disturbance_away_from_edges():
    time, value = pulse_train((1.0, 1.0), (1e-3, 1e-3), EDGES)
    # a 10 mV spike 300 ns after the second edge, where LATCH would fire
    spike = EDGES[1] + 300e-9
    order = np.argsort(np.concatenate((time, [spike - 1e-9, spike, spike + 1e-9])))
    time = np.concatenate((time, [spike - 1e-9, spike, spike + 1e-9]))[order]
    value = np.concatenate((value, [1.0, 1.01, 1.0]))[order]
    assert edge_excursions(time, value, EDGES)[0] == pytest.approx(1e-3, abs=1e-9)


def test_excursion_needs_edges_inside_the_waveform():
    time, value = pulse_train((1.0, 1.0), (1e-3, 1e-3), EDGES)
    with pytest.raises(ValueError):
        edge_excursions(time, value, [])
    with pytest.raises(ValueError):
        edge_excursions(time, value, [50e-9])
    with pytest.raises(ValueError):
        edge_excursions(time, value, [1.95e-6])


# system post script

def write(path, time, values):
    path.write_text("".join(f"{t:.12e} {v:.12e}\n" for t, v in zip(time, values)))


def system_folder(folder, az_edges):
    time = np.linspace(0.0, 22.1e-6, 22101)
    write(folder / FILES["vrefp"], time, np.full_like(time, 1.0))
    write(folder / FILES["avdd_current"], time, np.full_like(time, -2e-3))
    write(folder / FILES["ready"], time, 1.2 * (time > 19.35e-6))
    az = np.zeros_like(time)
    for rise, fall in zip(az_edges[::2], az_edges[1::2]):
        az[(time >= rise) & (time < fall)] = 1.2
    write(folder / FILES["az"], time, az)
    kicks = [-0.2e-3, 0.3e-3] * (len(az_edges) // 2)
    kicks[5] = -0.45e-3
    edge_time, vref_in = pulse_train([1.0] * len(az_edges), kicks, list(az_edges), length=22.1e-6)
    write(folder / FILES["vref_in"], edge_time, vref_in)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_DVDD="1.2")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "system_post.py")], env=environment,
                          capture_output=True, text=True, timeout=60)


def search_edges(coarse, fine):
    """AZ edges of the coarse steps (cycles 6 to 9 of 16) and the fine steps (cycles 0 and 1 of 8)."""
    rises = list(6.05e-6 + 1.6e-6 * np.arange(coarse)) + list(15.45e-6 + 0.8e-6 * np.arange(fine))
    return np.sort(np.concatenate((rises, np.array(rises) + np.array([0.4e-6] * coarse + [0.2e-6] * fine))))


def test_system_post_prints_kick(tmp_path):
    edges = search_edges(6, 5)
    system_folder(tmp_path, edges)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["vref_in_kick_mv"]) == pytest.approx(0.45, abs=2e-3)


def test_system_post_counts_az_edges(tmp_path):
    edges = search_edges(6, 4)
    system_folder(tmp_path, edges)
    result = run_post(tmp_path)
    assert result.returncode != 0 and "AZ edges" in result.stderr
    (tmp_path / FILES["az"]).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0 and "az.txt" in result.stderr
