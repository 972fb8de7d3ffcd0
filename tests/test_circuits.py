import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]


def ports(name):
    text = (ROOT / "circuits" / f"{name}.spice").read_text()
    found = [line.split()[2:] for line in text.splitlines() if line.split()[:2] == [".subckt", name]]
    assert len(found) == 1
    return found[0]


def instances(name):
    decks = sorted((ROOT / "circuits").glob("*.spice")) + sorted((ROOT / "benches").glob("*.sp"))
    found = []
    for deck in decks:
        for line in deck.read_text().splitlines():
            words = line.partition(";")[0].split()
            if words and words[0].lower().startswith("x") and words[-1] == name:
                found.append((deck.name, words[1:-1]))
    return found


# POWER-DOWN WIRING
def test_core_takes_enb_from_the_bias():
    core = ports("mult_core")
    assert "enb" in core
    found = instances("mult_core")
    assert {deck for deck, _ in found} == {"channel.spice", "datasheet_power.sp"}
    for deck, nodes in found:
        assert len(nodes) == len(core), deck
        assert nodes[core.index("enb")] == "enb", deck


def test_bias_drives_enb():
    assert "enb" in ports("bias")
    assert any(nodes[ports("bias").index("enb")] == "enb" for deck, nodes in instances("bias") if deck == "channel.spice")
