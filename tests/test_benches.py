# Bench deck rules
import re
import subprocess
import tomllib

import pytest

from aeglay import kit
from aeglay.blocks.relaxation_clock import ClockSize, relaxation_clock
from conftest import ROOT, progress

CONFIGURATION = tomllib.loads((ROOT / "signoff" / "relaxation_clock.toml").read_text())
# The jitter bench is a command bench that writes its run deck from benches/jitter.sp
DECKS = [ROOT / bench["deck"] for bench in CONFIGURATION["bench"] if "deck" in bench] + [ROOT / "benches" / "jitter.sp"]
PROBING = DECKS + [ROOT / "benches" / "jitter_noise.sp"]


@pytest.mark.parametrize("deck", DECKS, ids=[deck.stem for deck in DECKS])
def test_deck_follows_the_bench_rules(deck):
    lines = deck.read_text().splitlines()
    progress(f"{deck.relative_to(ROOT)}")
    assert lines[0].strip() and not lines[0].startswith(("*", ".")), "the first line must be a title"
    body = [line.strip() for line in lines[1:] if line.strip() and not line.startswith("*")]

    # DUT by name, fed from the supply parameter
    assert any(re.fullmatch(r"xdut VDD 0 EN CLK relaxation_clock", line) for line in body)
    assert any(line.startswith("vdd VDD 0 {") for line in body)

    # CLK loaded with 100 fF outside the DUT, and no other capacitor
    capacitors = [line for line in body if line[0].lower() == "c"]
    assert capacitors == ["cload CLK 0 100f"], capacitors

    # Every transient with its maximum step of doc/benches.md, Maximum step
    step = "0.1n" if deck.name == "jitter.sp" else "0.2n"
    transients = [line for line in body if line.lower().startswith(".tran")]
    assert transients and all(line.split()[-1] == step for line in transients), transients


def start(deck):
    """The EN source and the .ic lines of a deck, continuation lines joined."""
    lines, joined = deck.read_text().splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return [line for line in joined if line.startswith(("ven ", ".ic "))]


def test_jitter_deck_starts_as_the_oscillation_bench():
    progress("benches/jitter.sp: EN and .ic as in benches/oscillation.sp")
    oscillation, jitter = start(ROOT / "benches" / "oscillation.sp"), start(ROOT / "benches" / "jitter.sp")
    assert len(oscillation) == 2 and any("xdut.NG" in line for line in oscillation), oscillation
    assert jitter == oscillation, (jitter, oscillation)


def test_every_deck_writes_what_its_post_script_reads():
    for bench in CONFIGURATION["bench"]:
        if "deck" not in bench:
            continue
        text = (ROOT / bench["deck"]).read_text()
        progress(f"{bench['name']}: {bench['post']}")
        assert "wr_vecnames" in text and "wr_singlescale" in text
        if " line " in f" {bench['post']} ":
            assert "wrdata low.txt" in text and "wrdata high.txt" in text
        elif " drift " in f" {bench['post']} ":
            assert all(f"wrdata {name}.txt" in text for name in ("cold", "room", "hot"))
        else:
            assert "wrdata waveform.txt" in text
        until = re.search(r"--until (\S+)", bench["post"]).group(1)
        stop = re.search(r"^\.tran \S+ (\S+)", text, re.MULTILINE).group(1)
        assert float(until) == float(stop.replace("u", "e-6")), (until, stop)


def test_unknown_block_fails(tmp_path):
    deck = tmp_path / "unknown.sp"
    deck.write_text((ROOT / "benches" / "oscillation.sp").read_text().replace(
        "xdut VDD 0 EN CLK relaxation_clock", "xdut VDD 0 EN CLK nosuchblock"))
    (tmp_path / ".spiceinit").write_text(kit.spiceinit().read_text())
    run = (f"unknown\n.lib cornerMOShv.lib mos_tt\n.lib cornerHBT.lib hbt_typ\n.lib cornerRES.lib res_typ\n"
           f".lib cornerCAP.lib cap_typ\n.param vdd=2.5\n" + "\n".join(deck.read_text().splitlines()[1:]) + "\n")
    (tmp_path / "run.sp").write_text(run)
    progress("oscillation deck naming a block that does not exist")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={"PDK": "ihp-sg13g2", "PDK_ROOT": str(kit.pdk_root()), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    log = result.stdout + result.stderr
    assert "nosuchblock" in log.lower() and not (tmp_path / "waveform.txt").exists(), log[-2000:]


def test_block_for_kit_nokit_fails():
    circuit = relaxation_clock(ClockSize())
    circuit.kit = "nokit"
    progress("relaxation_clock written for the kit nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        circuit.spice()


def test_stress_bench_covers_every_npn():
    netlist = relaxation_clock(ClockSize()).spice()
    pairs = set()
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "npn13G2":
            collector, _, emitter = words[1:4]
            pairs.add((collector, emitter))
    measured = set()
    for match in re.finditer(r"^let vce_\w+ = (.+)$", (ROOT / "benches" / "stress.sp").read_text(), re.MULTILINE):
        nodes = re.findall(r"v\((?:xdut\.)?(\w+)\)", match.group(1))
        measured.add((nodes[0], nodes[1] if len(nodes) > 1 else "VSS"))
    progress(f"{len(pairs)} collector-emitter pairs of npn13G2 in relaxation_clock")
    assert measured == pairs, (sorted(pairs - measured), sorted(measured - pairs))


def test_drift_deck_writes_each_temperature_to_its_file():
    from aeglay.measure import DRIFT_FILES
    text = (ROOT / "benches" / "drift.sp").read_text()
    progress("benches/drift.sp: option temp before each wrdata")
    order = re.findall(r"^option temp=(\S+)$|^wrdata (\w+)\.txt", text, re.MULTILINE)
    pairs = [(name, float(temp)) for (temp, _), (_, name) in zip(order[0::2], order[1::2])]
    assert pairs == [(name, float(temp)) for name, temp in DRIFT_FILES], pairs
    assert not re.search(r"^\s*reset\b", text, re.MULTILINE), "reset would restore the corner's own .temp"


@pytest.mark.parametrize("deck", PROBING, ids=[deck.stem for deck in PROBING])
def test_every_probed_net_is_in_the_block(deck):
    nets = {net.upper() for device in relaxation_clock().devices for net in device.nets}
    probed = {name.upper() for name in re.findall(r"xdut\.(\w+)", deck.read_text(), re.IGNORECASE)}
    progress(f"{deck.relative_to(ROOT)}: {', '.join(sorted(probed)) or 'no inner net'}")
    assert probed <= nets, sorted(probed - nets)
