"""The column model's unknown inputs and request timing checks, on the typical corner's parameters."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402

PARAMS = os.path.join(ROOT, "rtl", "params", "column_params_tt.txt")
PERIOD = 10.0
FIRST_RISE = 2.0
FIRST_ACCESS = 10            # the first cycle that the sequencer takes after reset
RELEASE = 5.05               # reset release, 3.05 ns after the first rise (inside its window)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    directory = str(tmp_path_factory.mktemp("model_inputs"))
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    stdcell = [f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/{name}" for name in model.STDCELL_VERILOG]
    target = os.path.join(directory, "cut_tb.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-s", "cut_tb", "-o", target,
                             os.path.join(ROOT, "benches", "cut_tb.sv"), os.path.join(ROOT, "rtl", "column_model.sv"),
                             os.path.join(ROOT, "rtl", "sequencer.sv")] + stdcell, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return directory, target


def rise(cycle):
    return FIRST_RISE + cycle * PERIOD


def request(at, operation, row=0, din=0):
    """Pin events setting a request ('r', 'w' or '-') at a time; din may be 'x'."""
    pins = {"en": int(operation != "-"), "we": int(operation == "w"), "din": din}
    pins.update({f"row{bit}": (row >> bit) & 1 for bit in range(4)})
    pins.update({"col0": 0, "col1": 0})
    return [(at, pin, value) for pin, value in pins.items()]


def clock(cycles):
    events = []
    for cycle in range(cycles):
        events += [(rise(cycle), "clk", 1), (rise(cycle) + PERIOD / 2, "clk", 0)]
    return events


def run(compiled, events, tap=1):
    """The model's output lines for events (time, pin, value) and ('sample'|'state', time, name) tuples."""
    directory, target = compiled
    lines = []
    for event in sorted(events, key=lambda event: event[1] if isinstance(event[0], str) else event[0]):
        if isinstance(event[0], str):
            lines.append(f"{event[0]} {event[1]:.4f} {event[2]}")
        else:
            lines.append(f"{event[0]:.4f} {event[1]} {event[2]}")
    path = os.path.join(directory, "events.txt")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["vvp", "-n", target, f"+column_params={PARAMS}", f"+events={path}", f"+tap={tap}"],
                            capture_output=True, text=True, timeout=120)
    return result


def states(result):
    """{name: {output: value}} from 'state NAME dout V ready V late V pre_n V wl V' lines."""
    found = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words and words[0] == "state":
            found[words[1]] = dict(zip(words[2::2], words[3::2]))
    return found


def errors(result):
    return [line for line in result.stdout.splitlines() if line.startswith("column_model: ERROR")]


def base(cycles=16, release=RELEASE):
    return clock(cycles) + [(0.0, "rst_n", 0), (release, "rst_n", 1)]


def access(cycle, operation, row=0, din=0, setup=4.0):
    return request(rise(cycle) - setup, operation, row, din)


def check_after(cycle, name):
    return ("state", rise(cycle) + PERIOD - 0.2, name)


# ---- unknown inputs ------------------------------------------------------------------------------------------------

def test_known_write_reads_back_clean(compiled):
    events = base() + access(10, "w", 3, 1) + access(11, "r", 3) + access(12, "-") + [check_after(11, "read")]
    result = run(compiled, events)
    assert result.returncode == 0, result.stdout + result.stderr
    assert states(result)["read"]["dout"] == "1"
    assert errors(result) == []


def test_unknown_write_data_writes_an_unknown_bit(compiled):
    # the cell holds a known 0 first, so a write that wrote nothing would read back a clean 0
    events = base(18) + access(10, "w", 3, 0) + access(11, "r", 3) + access(12, "w", 3, "x") + access(13, "r", 3) \
        + access(14, "-") + [check_after(11, "before"), check_after(13, "after")]
    result = run(compiled, events)
    assert result.returncode == 0, result.stdout + result.stderr
    found = states(result)
    assert found["before"]["dout"] == "0"
    assert found["after"]["dout"] == "x"


@pytest.mark.parametrize("tap", [("x", 1), ("z", "z"), (0, "x")])
def test_unknown_or_floating_tap_stops_at_a_read(compiled, tap):
    events = base() + access(10, "w", 3, 1) + access(11, "r", 3) + access(12, "-") + [check_after(11, "read")]
    events += [(0.0, "tap0", tap[1]), (0.0, "tap1", tap[0])]
    result = run(compiled, events)
    assert result.returncode != 0
    assert "TAP is" in result.stdout + result.stderr
    assert "read" not in states(result)


def test_unknown_tap_does_not_stop_without_a_read(compiled):
    events = base() + access(10, "w", 3, 1) + access(11, "-") + [check_after(11, "idle")]
    events += [(0.0, "tap0", "x")]
    result = run(compiled, events)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "idle" in states(result)


def test_unknown_en_after_ready_leaves_outputs_unknown_until_reset(compiled):
    cycles = 36
    events = clock(cycles) + [(0.0, "rst_n", 0), (RELEASE, "rst_n", 1)]
    events += access(10, "w", 3, 1) + access(11, "r", 3)
    events += [(rise(12) - 4.0, "en", "x")] + access(13, "-")
    events += [check_after(11, "before"), check_after(14, "unknown"), check_after(17, "still")]
    # reset again inside its window, then the wake-up and a read of the written cell
    events += [(rise(18) + 2.0, "rst_n", 0), (rise(19) + 3.05, "rst_n", 1)]
    events += access(19 + FIRST_ACCESS, "r", 3) + access(30, "-") + [check_after(29, "after_reset")]
    result = run(compiled, events)
    assert result.returncode == 0, result.stdout + result.stderr
    found = states(result)
    assert found["before"] == {"dout": "1", "ready": "1", "late": "0", "pre_n": "0", "wl": "0"}
    assert found["unknown"]["wl"] == "x" and found["unknown"]["pre_n"] == "x" and found["unknown"]["dout"] == "x"
    assert found["still"] == {"dout": "x", "ready": "1", "late": "x", "pre_n": "x", "wl": "x"}
    assert found["after_reset"] == {"dout": "1", "ready": "1", "late": "0", "pre_n": "0", "wl": "0"}
    assert any("EN is unknown while the request latches are open" in line for line in errors(result))


def test_unknown_en_before_ready_is_ignored(compiled):
    events = base() + [(rise(4) - 4.0, "en", "x"), (rise(5) - 4.0, "en", 0)] + access(10, "w", 3, 1) \
        + access(11, "r", 3) + access(12, "-") + [check_after(11, "read")]
    result = run(compiled, events)
    assert result.returncode == 0
    assert states(result)["read"]["dout"] == "1"
    assert errors(result) == []


# ---- request timing ------------------------------------------------------------------------------------------------

def read_sequence(setup_of_read=4.0, change_after_read=None):
    """A write of 1 to row 3 and its read; the read's request set up setup_of_read before its rise, and the next
    (idle) request at change_after_read after the read's rise (default: 4 ns before the next rise)."""
    events = base() + access(10, "w", 3, 1) + access(11, "r", 3, setup=setup_of_read)
    after = rise(11) + change_after_read if change_after_read is not None else rise(12) - 4.0
    events += request(after, "-") + [check_after(11, "read"), check_after(13, "later")]
    return events


def test_request_inside_its_window_reads_clean(compiled):
    # set up exactly 3.0 ns before the rise and changed exactly 0.3 ns after it
    result = run(compiled, read_sequence(setup_of_read=3.0, change_after_read=0.3))
    assert result.returncode == 0
    found = states(result)
    assert found["read"]["dout"] == "1" and found["later"]["late"] == "0"
    assert errors(result) == []


def test_request_set_up_late_gives_unknown_outputs(compiled):
    result = run(compiled, read_sequence(setup_of_read=2.9))
    assert result.returncode == 0
    found = states(result)
    assert "x" in found["later"].values(), found
    messages = errors(result)
    # from the write to the read, WE and DIN change
    assert [message.split(": ERROR at 112.000 ns: ")[1].split(" changed")[0] for message in messages] == ["WE", "DIN"]
    assert all("changed 2.900 ns before the clock rise at 112.000 ns (setup 3.0 ns)" in message for message in messages)


def test_request_not_held_gives_unknown_outputs(compiled):
    result = run(compiled, read_sequence(change_after_read=0.2))
    assert result.returncode == 0
    found = states(result)
    assert "x" in found["later"].values(), found
    messages = errors(result)
    assert messages and all("changed 0.200 ns after the clock rise at 112.000 ns (hold 0.3 ns)" in message
                            for message in messages)
    assert any(message.split(": ")[2].startswith("EN changed") for message in messages)


def test_unknown_write_data_late_only_makes_the_written_bit_unknown(compiled):
    events = base(18) + access(10, "w", 3, 0) + access(11, "r", 3)
    events += request(rise(12) - 4.0, "w", 3, 0) + [(rise(12) - 2.9, "din", 1)]
    events += access(13, "r", 3) + access(14, "-") + [check_after(13, "after")]
    result = run(compiled, events)
    found = states(result)
    assert found["after"]["dout"] == "x" and found["after"]["ready"] == "1" and found["after"]["late"] == "0"
    assert any("DIN changed 2.900 ns before" in line for line in errors(result))


def test_request_changes_while_idle_are_not_checked(compiled):
    # ROW changes at a rise with no access requested
    events = base() + access(10, "w", 3, 1) + access(11, "-", 5) + [(rise(11) - 1.0, "row2", 0)]
    events += access(12, "r", 3) + access(13, "-") + [check_after(12, "read")]
    result = run(compiled, events)
    assert states(result)["read"]["dout"] == "1"
    assert errors(result) == []


# ---- reset release -------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("release, clean", [
    (rise(0) + 1.0, True),               # at the window's opening
    (rise(1) - 1.0, True),               # at its close
    (rise(0) + 0.9, False),              # 0.1 ns too early
    (rise(1) - 0.9, False),              # 0.1 ns too late
])
def test_reset_release_window(compiled, release, clean):
    events = base(release=release) + access(10, "w", 3, 1) + access(11, "r", 3) + access(12, "-")
    events += [check_after(11, "read")]
    result = run(compiled, events)
    assert result.returncode == 0
    found = states(result)["read"]
    if clean:
        assert found["dout"] == "1" and found["ready"] == "1" and found["late"] == "0"
        assert errors(result) == []
    else:
        assert found["dout"] == "x" and found["ready"] == "x" and found["late"] == "x"
        messages = errors(result)
        assert len(messages) == 1 and "RST_N released 0.900 ns" in messages[0]


def test_reset_release_violation_clears_at_the_next_reset(compiled):
    events = clock(36) + [(0.0, "rst_n", 0), (rise(0) + 0.9, "rst_n", 1)]
    events += [(rise(2) + 2.0, "rst_n", 0), (rise(3) + 3.05, "rst_n", 1)]
    events += access(3 + FIRST_ACCESS, "w", 3, 1) + access(14, "r", 3) + access(15, "-") + [check_after(14, "read")]
    result = run(compiled, events)
    found = states(result)["read"]
    assert found["dout"] == "1" and found["ready"] == "1" and found["late"] == "0"
    assert len(errors(result)) == 1
