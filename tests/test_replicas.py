"""Replicas that must keep the size of the device they copy"""

import re

from conftest import ROOT

RSIL = re.compile(r"^(x\w+) (\w+) (\w+) (\w+) rsil (w=\S+ l=\S+)\s*$", re.MULTILINE)


def rsil_sizes(path):
    return {match[1]: match[5] for match in RSIL.finditer((ROOT / path).read_text())}


def test_bench_emitter_replicas_match_the_emitter_resistor():
    # The benches read the tail current through a copy of R_E; a stale copy misreads I_Q.
    size = rsil_sizes("circuit/gm.spice")["xre_p"]
    assert rsil_sizes("circuit/gm.spice")["xre_n"] == size
    for bench in ("benches/conversion.sp", "benches/noise.sp"):
        assert rsil_sizes(bench)["xre_ref"] == size, bench


def test_bias_load_replica_matches_the_loads():
    # vb_lo copies the IF dc only while each replica unit is one load.
    size = rsil_sizes("circuit/quad.spice")["xrl_p"]
    bias = rsil_sizes("circuit/bias.spice")
    assert rsil_sizes("circuit/quad.spice")["xrl_n"] == size
    assert bias["xrr_1"] == size and bias["xrr_2"] == size



def device_sizes(path, model):
    """Sizes of every instance of one kit device, keyed by instance name."""
    pattern = re.compile(rf"^(x\w+)((?: \S+)+?) {model} (.+?)\s*$", re.MULTILINE)
    return {match[1]: match[3] for match in pattern.finditer((ROOT / path).read_text())}


def test_bench_follower_replicas_match_the_lo_buffer():
    # The conversion bench reads the follower current through copies of the sink and the coupling cap.
    sinks = device_sizes("circuit/lo_buffer.spice", "sg13_hv_nmos")
    caps = device_sizes("circuit/lo_buffer.spice", "cap_cmim")
    bench_sinks = device_sizes("benches/conversion.sp", "sg13_hv_nmos")
    bench_caps = device_sizes("benches/conversion.sp", "cap_cmim")
    print(f"sinks {sinks}, coupling caps {caps['xcq_p']}")
    assert sinks["xsk_p"] == sinks["xsk_n"]
    assert caps["xcq_p"] == caps["xcq_n"]
    for side in ("p", "n"):
        assert bench_sinks[f"xsk_{side}"] == sinks[f"xsk_{side}"]
        assert bench_caps[f"xcq_{side}"] == caps[f"xcq_{side}"]
