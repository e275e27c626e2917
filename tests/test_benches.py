import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).parent.parent / "benches"

# A path from the file system's root or a home folder, which a checkout elsewhere does not have.
# Expressions such as {1/150meg} and hierarchical names such as x1/n do not start one.
ABSOLUTE = re.compile(r"""(?:^|[\s'"=(\[,])(~?/[\w.$-]+(?:/[\w.$-]*)*)""", re.M)

def absolute_paths(text):
    return ABSOLUTE.findall(text)


def test_the_pattern_finds_absolute_paths():
    assert absolute_paths(".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt") == ["/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"]
    assert absolute_paths('.model t d_cosim(sim_args=["/home/someone/np_timing.vvp"])') == ["/home/someone/np_timing.vvp"]
    assert absolute_paths(".include '~/models/all.spice'") == ["~/models/all.spice"]
    assert absolute_paths("osdi\t/usr/lib/np.osdi") == ["/usr/lib/np.osdi"]
    assert absolute_paths(".param tclk={1/150meg} half={vdd/2}") == []
    assert absolute_paths("* x1/n becomes x1_n, and/or 1/2") == []
    assert absolute_paths('.model t d_cosim(sim_args=["$ROOT/build/rtl/np_timing.vvp"])') == []
    assert absolute_paths(".include ../blocks/np_channel.spice") == []


def bench_files():
    found = sorted(path for path in BENCHES.rglob("*") if path.is_file())
    assert found, "no bench files"
    return [pytest.param(path, id=path.name) for path in found]


@pytest.mark.parametrize("path", bench_files())
def test_no_bench_names_an_absolute_path(path):
    assert absolute_paths(path.read_text(errors="replace")) == []
