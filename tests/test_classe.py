import math
from dataclasses import replace

import numpy
import pytest

from aquastack.design import classe

FREQUENCY = 2.4e9
OMEGA = 2 * math.pi * FREQUENCY
PACKAGE = classe.Network(cpad=80e-15, lbond=1e-9, rbond=0.1, rload=50.0)


def sokal_stage(load_q=50):
    """Near Sokal's case: a choke of 2000 R/w, no switch loss and a series resonator of loaded Q 50 on 50 ohm."""
    resonator = load_q * 50.0 / OMEGA
    network = classe.Network(cpad=1e-16, lbond=resonator, rbond=0.0, rload=50.0)
    return classe.Stage(frequency=FREQUENCY, vdd=1.0, feed=2000 * 50.0 / OMEGA, feed_resistance=0.0,
                        on_resistance=1e-3, shunt=0.18 / (OMEGA * 50), series=1 / (OMEGA * (resonator * OMEGA - 57.6)),
                        network=network)


def package_stage(**changes):
    stage = classe.Stage(frequency=FREQUENCY, vdd=1.0, feed=1.0e-9, feed_resistance=OMEGA * 1.0e-9 / 10,
                         on_resistance=2.06, shunt=2.07e-12, series=5.5e-12, network=PACKAGE)
    return replace(stage, **changes)


def test_infinite_choke_meets_sokal_by_hand():
    # Sokal: C = 8 / (pi (pi^2 + 4)) / (w R), P = 8 / (pi^2 + 4) V^2 / R, peak 3.562 V
    tuned = classe.tune(sokal_stage())
    result = classe.figures(tuned)
    assert tuned.shunt * OMEGA * 50 == pytest.approx(8 / (math.pi * (math.pi ** 2 + 4)), rel=0.03)
    assert result.pout_fundamental * 50 == pytest.approx(8 / (math.pi ** 2 + 4), rel=0.03)
    assert result.drain_peak == pytest.approx(3.562, rel=0.01)
    assert result.drain_efficiency == pytest.approx(1.0, abs=0.002)


def test_power_balances_against_the_losses():
    result = classe.figures(classe.tune(package_stage()))
    bond_loss = result.pout_load * PACKAGE.rbond / PACKAGE.rload
    assert result.pdc == pytest.approx(result.pout_load + bond_loss + result.switch_loss + result.feed_loss, rel=0.005)


def test_waveforms_scale_with_the_supply():
    tuned = classe.tune(package_stage())
    low, high = classe.figures(tuned), classe.figures(replace(tuned, vdd=2.0))
    assert high.pout_fundamental == pytest.approx(4 * low.pout_fundamental, rel=1e-6)
    assert high.drain_peak == pytest.approx(2 * low.drain_peak, rel=1e-6)


def test_tuned_stage_turns_on_at_zero_volts_with_zero_slope():
    tuned = classe.tune(package_stage())
    result = classe.figures(tuned)
    assert abs(result.zvs_voltage) < 1e-6
    assert result.drain[0] == pytest.approx(result.drain[-1], abs=1e-6)
    step = result.time[-1] - result.time[-2]
    slope = (3 * result.drain[-1] - 4 * result.drain[-2] + result.drain[-3]) / (2 * step)
    assert abs(slope) / FREQUENCY < 1e-3


def test_matrix_exponential_of_a_rotation():
    angle = 2.5
    rotation = classe.expm(numpy.array([[0.0, -angle], [angle, 0.0]]))
    assert rotation == pytest.approx(numpy.array([[math.cos(angle), -math.sin(angle)],
                                                  [math.sin(angle), math.cos(angle)]]), abs=1e-12)


def test_trap_at_twice_the_carrier_takes_out_the_second_harmonic():
    plain = classe.figures(classe.tune(package_stage()))
    trapped = classe.figures(classe.tune(package_stage(trap=1e-9, trap_resistance=3.0, shunt=0.91e-12, series=2.63e-12)))
    assert trapped.second_harmonic_dbc < plain.second_harmonic_dbc - 20


def test_best_feed_takes_the_most_efficient_in_either_order():
    stage = package_stage()
    feeds = [0.95e-9, 1.4e-9]
    first = classe.best_feed(stage, 10e-12, feeds, refine=0.05)
    second = classe.best_feed(stage, 10e-12, feeds[::-1], refine=0.05)
    assert first[0].feed == pytest.approx(second[0].feed, rel=0.01)
    assert first[1].drain_efficiency == pytest.approx(second[1].drain_efficiency, rel=1e-6)
    assert first[1].drain_efficiency > classe.best_feed(stage, 10e-12, [1.4e-9], refine=0.05)[1].drain_efficiency


def test_series_filter_limit_is_kept():
    solved = classe.tune(package_stage())
    result = classe.figures(solved)
    assert classe.usable((solved, result), solved.series * 1.001)
    assert not classe.usable((solved, result), solved.series * 0.999)


def test_no_solution_fails_with_the_range():
    with pytest.raises(classe.SizingError, match="no ZVS and ZDS solution"):
        classe.best_feed(package_stage(), 1e-12, [20e-9])


@pytest.mark.parametrize("change", [{"shunt": -1e-12}, {"feed": 0.0}, {"vdd": "1.4"}, {"on_resistance": math.nan},
                                    {"duty": 0.91}, {"feed_resistance": -0.1}, {"trap": -1e-9},
                                    {"network": replace(PACKAGE, rload=0.0)}])
def test_bad_values_fail(change):
    with pytest.raises(classe.SizingError):
        classe.figures(package_stage(**change))


@pytest.mark.parametrize("duty", [0.1, 0.9])
def test_duty_at_the_limit_is_taken(duty):
    # the stage is not tuned at either duty, so the switch closes on a charged shunt and needs fine steps
    result = classe.figures(package_stage(duty=duty), steps=1024)
    assert result.time[1024] == pytest.approx(duty / FREQUENCY, rel=1e-12, abs=0)
    bond_loss = result.pout_load * PACKAGE.rbond / PACKAGE.rload
    assert result.pdc == pytest.approx(result.pout_load + bond_loss + result.switch_loss + result.feed_loss, rel=0.002)


@pytest.mark.parametrize("feed, steps", [(1.05e-9, 3), (0.95e-9, 3)])
def test_follow_feed_walks_in_steps_of_two_percent_keeping_the_q(monkeypatch, feed, steps):
    tuned, tune = classe.tune(package_stage()), classe.tune
    feeds = []
    monkeypatch.setattr(classe, "tune", lambda stage: feeds.append(stage.feed) or tune(stage))
    stage, result = classe.follow_feed(tuned, feed, 10e-12)
    assert len(feeds) == steps and stage.feed == pytest.approx(feed, rel=1e-12, abs=0)
    assert OMEGA * stage.feed / stage.feed_resistance == pytest.approx(10, rel=1e-9)
    assert abs(result.zvs_voltage) < 1e-6


def test_follow_feed_refuses_a_bad_feed_or_an_undrawable_filter():
    tuned = classe.tune(package_stage())
    with pytest.raises(classe.SizingError, match="feed: 0.0 H is not positive"):
        classe.follow_feed(tuned, 0.0, 10e-12)
    with pytest.raises(classe.SizingError, match=r"at 1\.100 nH needs 14\.30 pF of series filter"):
        classe.follow_feed(tuned, 1.1e-9, 10e-12)
