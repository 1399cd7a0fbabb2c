import pytest

from tests.noise_terms import current_source_term, follower_term, ideal_sources
from tests.test_benches import CASES
from tests.test_schematic import MIRROR_SOURCE, SIZING, edited, write


@pytest.mark.parametrize("sizing_path, least, most", [
    (SIZING, 0.05, 0.3),
    (CASES / "sizing_noisy_sources.toml", 1 / 3, 0.9),
], ids=["first_cut", "noisy_sources"])
def test_current_source_share(tmp_path, sizing_path, least, most):
    found = current_source_term(tmp_path, sizing_path)
    share = found["term"] / found["total"]
    print(f"{sizing_path.name}: total {found['total']:.4g} V2, ideal sources {found['ideal']:.4g} V2, "
          f"term {found['term']:.4g} V2, share {share:.3f}")
    assert 1e-12 < found["ideal"] < found["total"] < 1e-9
    assert least < share < most


def test_follower_term_at_two_sizes(tmp_path):
    chosen = follower_term(tmp_path, 400.0, 1.5, 20, 4e-6)
    smaller = follower_term(tmp_path, 100.0, 5.0, 10, 2.5e-6)
    print(f"400/1.5 um at 4 uA {chosen:.4g} V2, 100/5 um at 2.5 uA {smaller:.4g} V2")
    assert 1e-12 < chosen < smaller < 1e-10


@pytest.mark.parametrize("extra", ["", MIRROR_SOURCE], ids=["first_cut", "mirror_source"])
def test_ideal_sources_take_the_place_of_the_four_devices(tmp_path, extra):
    text = write(tmp_path, edited(tmp_path, "[cmim.pole]", extra + "[cmim.pole]"))
    replaced = ideal_sources(text, 4.0).lower()
    names = [line.split()[0] for line in replaced.splitlines() if line.split()]
    for gone in ("xm3", "xm3c", "xm4", "xm4c", "xrs3", "xrs4"):
        assert gone not in names
    assert "i3 vdd fp dc 4u\ni4 vdd fn dc 4u\n.ends" in replaced
    for node in (" n3 ", " n4 ", " m3_s ", " m4_s "):
        assert node not in replaced
    assert len(names) == len([line for line in text.splitlines() if line.split()]) - (6 if extra else 4) + 2


def test_ideal_sources_need_the_follower_sources(tmp_path):
    text = write(tmp_path)
    with pytest.raises(ValueError, match="xm4c"):
        ideal_sources("\n".join(line for line in text.splitlines() if not line.startswith("XM4C")), 4.0)
