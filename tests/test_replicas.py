"""Replicas that must keep the size of the device they copy"""

import re

from conftest import ROOT

RSIL = re.compile(r"^(x\w+) (\w+) (\w+) (\w+) rsil (w=\S+ l=\S+)\s*$", re.MULTILINE)


def rsil_devices(path):
    return {match[1]: (match[2], match[3], match[5]) for match in RSIL.finditer((ROOT / path).read_text())}


def width(size):
    return size.split()[0]


def test_emitter_resistors_are_two_strips_a_side():
    # R_E is two strips of the loads' width in parallel a side, every strip alike.
    devices = rsil_devices("circuit/gm.spice")
    load = rsil_devices("circuit/quad.spice")["xrl_p1"][2]
    strip = devices["xre_p1"][2]
    assert width(strip) == width(load)
    sides = {"e_p": [], "e_n": []}
    for name, (top, bottom, size) in devices.items():
        if name.startswith("xre_"):
            assert bottom == "tail" and size == strip, name
            sides[top].append(name)
    print(f"R_E units: {sides}")
    assert len(sides["e_p"]) == 2 and len(sides["e_n"]) == 2


def test_bench_emitter_replicas_match_one_side_of_r_e():
    # The benches read the tail current through a copy of R_E; a stale copy misreads I_Q.
    unit = rsil_devices("circuit/gm.spice")["xre_p1"][2]
    for bench in ("benches/conversion.sp", "benches/noise.sp"):
        replicas = [device for name, device in rsil_devices(bench).items() if name.startswith("xre_ref")]
        assert len(replicas) == 2, bench
        assert all(device == ("re_ref", "0", unit) for device in replicas), bench


def test_loads_are_five_segments_in_series():
    devices = rsil_devices("circuit/quad.spice")
    unit = devices["xrl_p1"][2]
    for side in ("p", "n"):
        chain = [devices[f"xrl_{side}{index}"] for index in range(1, 6)]
        assert chain[0][0] == "vcc" and chain[-1][1] == f"if_{side}"
        assert all(chain[index][1] == chain[index + 1][0] for index in range(4))
        assert all(size == unit for _, _, size in chain)


def test_bias_load_replica_is_two_loads_of_segments():
    # vb_lo copies the IF dc only while each replica unit is one load segment.
    unit = rsil_devices("circuit/quad.spice")["xrl_p1"][2]
    replica = [device for name, device in rsil_devices("circuit/bias.spice").items() if name.startswith("xrr_")]
    assert len(replica) == 10
    assert all(size == unit for _, _, size in replica)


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
