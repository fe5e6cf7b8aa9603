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




NPN = re.compile(r"^(x\w+) (\S+) (\S+) (\S+) (\S+) npn13G2 (.+?)\s*$", re.MULTILINE)


def npn_instances(path):
    """Emitter net and size of every npn13G2 instance, keyed by instance name."""
    return {match[1]: (match[4], match[6]) for match in NPN.finditer((ROOT / path).read_text())}


def test_bench_follower_replicas_match_the_followers():
    # The conversion bench reads the follower current through copies of the followers; a stale
    # copy misreads it.
    followers = npn_instances("circuit/lo_buffer.spice")
    replicas = npn_instances("benches/conversion.sp")
    print(f"followers {followers}")
    for side in ("p", "n"):
        sizes = [followers[f"xqf_{side}{index}"][1] for index in (1, 2)]
        copies = [replicas[f"xfr_{side}{index}"][1] for index in (1, 2)]
        assert sorted(name for name in followers if name.startswith(f"xqf_{side}")) == \
            [f"xqf_{side}1", f"xqf_{side}2"]
        assert copies == sizes, side
        assert len({replicas[f"xfr_{side}{index}"][0] for index in (1, 2)}) == 1, side
