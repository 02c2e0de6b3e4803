import pytest

from mustick.benches import skew
from mustick.benches.skew import Probe, SkewError
from mustick.spice import SpiceError, prepare_folder

NFET = Probe("nfet_01v8_lvt", 0.42, 0.15)
PFET = Probe("pfet_01v8", 0.42, 0.15)
HVT = Probe("pfet_01v8_hvt", 0.42, 0.5)

# per process, a factor on the typical current that has every sense right
GOOD = {
    "n": {"tt": 1.0, "ss": 0.2, "ff": 5.0, "sf": 10.0, "fs": 0.05},
    "p": {"tt": 1.0, "ss": 0.3, "ff": 3.0, "sf": 0.1, "fs": 8.0},
}


def fake_currents(probes, changes=None):
    """Currents with every sense right, then each (probe, process, temp): factor of changes."""
    currents = {}
    for probe in probes:
        for temp in skew.TEMPS:
            for process in skew.PROCESSES:
                currents[(probe, process, temp)] = 1e-9 * GOOD[probe.kind][process]
    for key, factor in (changes or {}).items():
        probe, _, temp = key
        currents[key] = factor * currents[(probe, "tt", temp)]
    return currents


# senses from fake currents

def test_right_senses_pass():
    failures, reported = skew.judge(fake_currents([NFET, PFET]), [NFET, PFET], {NFET.model, PFET.model})
    assert failures == [] and reported == []


@pytest.mark.parametrize("probe, process, factor, fails", [
    # the NMOS at fs must be slower than at tt: equal or 1% above fails, 1% below passes
    (NFET, "fs", 1.0, True),
    (NFET, "fs", 1.01, True),
    (NFET, "fs", 0.99, False),
    # the PMOS at fs must be faster
    (PFET, "fs", 1.0, True),
    (PFET, "fs", 0.99, True),
    (PFET, "fs", 1.01, False),
    # sf the other way, in both orders
    (NFET, "sf", 0.99, True),
    (NFET, "sf", 1.01, False),
    (PFET, "sf", 1.01, True),
    (PFET, "sf", 0.99, False),
])
def test_skew_sense_just_past_the_limit(probe, process, factor, fails):
    currents = fake_currents([NFET, PFET], {(probe, process, 25): factor})

    failures, _ = skew.judge(currents, [NFET, PFET], judged_models=set())

    if fails:
        assert len(failures) == 1
        assert probe.label in failures[0] and f"at {process} 25 C" in failures[0]
        assert f"{factor * 1e-9:.3g} A" in failures[0] and "1e-09 A at tt" in failures[0]
    else:
        assert failures == []


@pytest.mark.parametrize("process, factor", [("ss", 1.01), ("ff", 0.99), ("ss", 1.0)])
def test_ss_ff_sense_fails_only_for_judged_types(process, factor):
    currents = fake_currents([NFET, HVT], {(HVT, process, -40): factor})

    failures, reported = skew.judge(currents, [NFET, HVT], judged_models={NFET.model})
    assert failures == [] and len(reported) == 1 and HVT.label in reported[0]

    failures, reported = skew.judge(currents, [NFET, HVT], judged_models={HVT.model})
    assert reported == [] and len(failures) == 1 and f"at {process} -40 C" in failures[0]


def test_missing_current_fails():
    currents = fake_currents([NFET, PFET])
    del currents[(PFET, "sf", 100)]

    with pytest.raises(SkewError, match="no current"):
        skew.judge(currents, [NFET, PFET], set())


# measures from ngspice output

def output(values):
    return "\n".join(f"mustick {skew.measure_name(k, t)} {v}" for (k, t), v in values.items()) + "\n"


def good_values():
    return {(k, t): 1e-9 * (k + 1) for k in range(2) for t in skew.TEMPS}


def test_currents_from_output():
    currents = skew.currents_from_text(output(good_values()), [NFET, PFET], "fs")
    assert currents[(PFET, "fs", 100)] == pytest.approx(2e-9)
    assert len(currents) == 2 * len(skew.TEMPS)


@pytest.mark.parametrize("change, error", [
    ({(1, 25): "2.0e-9x"}, "not a number"),
    ({(1, 25): "nan"}, "not finite"),
    ({(0, -40): -1e-12}, "not positive"),
    ({(0, 100): 0.0}, "not positive"),
])
def test_garbled_output_fails(change, error):
    values = good_values() | change

    with pytest.raises(SpiceError, match=error):
        skew.currents_from_text(output(values), [NFET, PFET], "fs")


def test_missing_measure_fails():
    values = good_values()
    del values[(1, 25)]

    with pytest.raises(SpiceError, match="missing measures: i1_25"):
        skew.currents_from_text(output(values), [NFET, PFET], "fs")


def test_command_fails_with_device_corner_and_currents(monkeypatch, capsys):
    currents = fake_currents([NFET, PFET], {(NFET, "fs", 25): 1.01})
    monkeypatch.setattr(skew, "grid", lambda: [NFET, PFET])
    monkeypatch.setattr(skew, "cell_probes", lambda: [NFET])
    monkeypatch.setattr(skew, "measure", lambda probes, jobs, out: currents)

    assert skew.main([]) == 1
    out = capsys.readouterr().out
    assert f"FAIL: {NFET.label} at fs 25 C carries 1.01e-09 A against 1e-09 A at tt" in out


def test_command_fails_when_a_run_fails(monkeypatch, capsys):
    def broken(probes, jobs, out):
        raise SpiceError("skew_tt.spice: ngspice exited with 1")

    monkeypatch.setattr(skew, "measure", broken)

    assert skew.main([]) == 1
    assert "exited with 1" in capsys.readouterr().err


def test_unknown_device_is_refused():
    with pytest.raises(SystemExit):
        skew.main(["--device", "nokit:0.42/0.15"])


# one real run

def test_real_run_has_the_skew_senses(tmp_path):
    probes = [NFET, PFET]
    currents = {}
    for process in skew.PROCESSES:
        currents |= skew.simulate(probes, process, prepare_folder(tmp_path / "worker0"))

    failures, reported = skew.judge(currents, probes, {NFET.model, PFET.model})
    assert failures == [] and reported == []

    # the skew corners move the two types a long way apart at 25 C
    for probe, slow, fast in ((NFET, "fs", "sf"), (PFET, "sf", "fs")):
        assert currents[(probe, fast, 25)] > 5 * currents[(probe, slow, 25)]
