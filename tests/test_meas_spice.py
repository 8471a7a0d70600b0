import numpy as np
import pytest

from meas import MeasError
from meas import spice
from meas.spice import measures, netlist_is_transistors, read_wrdata, run

RC = """rc step
v1 in 0 pulse(0 1 10n 1n 1n 1 2)
r1 in out 1k
c1 out 0 100p
.control
set num_threads=1
{body}
.endc
.end
"""


def rc_deck(body):
    return RC.format(body=body)


# RUN AGAINST NGSPICE

def test_run_returns_measure(tmp_path):
    log = run(rc_deck("tran 1n 1u\nmeas tran rise_time trig v(out) val=0.1 rise=1 targ v(out) val=0.9 rise=1"),
              tmp_path, "rc")
    assert (tmp_path / "rc.log").read_text() == log
    # 10 % to 90 % of an RC step is tau * ln 9, tau = 100 ns
    assert measures(log, ["rise_time"])["rise_time"] == pytest.approx(100e-9 * np.log(9), rel=0.02)


def test_run_counts_time_points_and_cpu(tmp_path, capsys):
    # A 1 ns maximum step over 1 us takes at least 1000 points, and far fewer than 10 000
    run(rc_deck("tran 1n 1u 0 1n"), tmp_path, "rc")
    name, cpu_s, points = spice.RUNS[-1]
    assert name.endswith("rc") and 1000 <= points < 10000 and 0 <= cpu_s < 60
    assert f"{points} accepted time points" in capsys.readouterr().out
    assert (tmp_path / "rc.sp").read_text().count("rusage all") == 1


def test_run_keeps_a_deck_own_rusage(tmp_path):
    run(rc_deck("tran 1n 1u 0 1n\nrusage all"), tmp_path, "rc")
    assert (tmp_path / "rc.sp").read_text().count("rusage") == 1
    # The deck's own call counts the same points
    assert 1000 <= spice.RUNS[-1][2] < 10000


def test_run_raises_on_failed_measure_with_old_value(tmp_path):
    body = "tran 1n 1u\nlet late = 7\nmeas tran late when v(out)=5 rise=1\nprint late"
    with pytest.raises(MeasError, match="failed"):
        run(rc_deck(body), tmp_path, "rc")
    log = (tmp_path / "rc.log").read_text()
    assert "late = 7" in log
    with pytest.raises(MeasError, match="late failed"):
        measures(log, ["late"])


@pytest.mark.parametrize("line, shown", [("alter r9 1k", "Error: no such device"),
                                         ("print v(nowhere)", "nowhere is not available"),
                                         ("echo FATAL: logic stopped", "FATAL: logic stopped")])
def test_run_raises_on_error_line(tmp_path, line, shown):
    with pytest.raises(MeasError, match=shown):
        run(rc_deck("tran 1n 1u\n" + line), tmp_path, "rc")


def test_run_raises_on_missing_include(tmp_path):
    deck = rc_deck("tran 1n 1u").replace(".control", ".include nokit_models.lib\n.control")
    with pytest.raises(MeasError):
        run(deck, tmp_path, "rc")


def test_run_raises_on_timeout(tmp_path):
    with pytest.raises(MeasError, match="timed out"):
        run(rc_deck("tran 1p 10m 0 1p"), tmp_path, "rc", timeout_s=0.5)


def test_run_refuses_deck_without_single_thread(tmp_path):
    with pytest.raises(MeasError, match="num_threads"):
        run(rc_deck("tran 1n 1u").replace("set num_threads=1", ""), tmp_path, "rc")
    assert not (tmp_path / "rc.sp").exists()


def test_read_wrdata_from_ngspice_both_layouts(tmp_path):
    body = ("tran 1n 1u\nset wr_singlescale\nset wr_vecnames\nwrdata single.txt v(out) v(in)\n"
            "unset wr_singlescale\nwrdata named.txt v(out) v(in)\n"
            "unset wr_vecnames\nwrdata paired.txt v(out) v(in)")
    run(rc_deck(body), tmp_path, "rc")
    t_single, single = read_wrdata(tmp_path / "single.txt", ["v(in)", "v(out)"])
    t_named, named = read_wrdata(tmp_path / "named.txt", ["V(IN)"])
    t_paired, paired = read_wrdata(tmp_path / "paired.txt", ["v(out)", "v(in)"])
    assert np.array_equal(t_single, t_paired) and np.array_equal(t_single, t_named)
    assert np.array_equal(single["v(out)"], paired["v(out)"])
    assert np.array_equal(single["v(in)"], named["V(IN)"])
    assert not np.array_equal(single["v(in)"], single["v(out)"])
    assert single["v(in)"][-1] == pytest.approx(1.0)
    assert single["v(out)"][-1] == pytest.approx(1 - np.exp(-(1e-6 - 11.5e-9) / 100e-9), abs=0.01)


# MEASURES

def test_measures_takes_last_value_and_ignores_case():
    log = "Rise_Time = 1.0e-9 targ= 2e-9\nfoo = 3\nrise_time           =  2.5e-09 targ=  3e-09\n"
    assert measures(log, ["rise_time", "foo"]) == {"rise_time": 2.5e-9, "foo": 3.0}


def test_measures_raises_on_absent_name():
    with pytest.raises(MeasError, match="absent"):
        measures("foo = 3\n", ["bar"])


def test_measures_raises_on_nan_and_garbage():
    with pytest.raises(MeasError):
        measures("foo = nan\n", ["foo"])
    with pytest.raises(MeasError):
        measures("foo = 1.2.3\n", ["foo"])


def test_measures_raises_on_failed_in_netlist_form():
    log = "Error: measure  foo  when(WHEN) : out of interval\n .meas tran foo when v(a)=2 failed!\nfoo = 1.0\n"
    with pytest.raises(MeasError, match="failed"):
        measures(log, ["foo"])


# WRDATA

def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_paired_without_names(tmp_path):
    path = write(tmp_path / "a.txt", " 0 1 0 5\n 1 2 1 6\n 2 3 2 7\n")
    t, data = read_wrdata(path, ["a", "b"])
    assert list(t) == [0, 1, 2] and list(data["a"]) == [1, 2, 3] and list(data["b"]) == [5, 6, 7]


def test_read_wrdata_raises_on_torn_line(tmp_path):
    path = write(tmp_path / "a.txt", "time v(a) v(b)\n0 1 5\n1 2 6\n2 3\n")
    with pytest.raises(MeasError, match=":4:"):
        read_wrdata(path, ["v(a)"])


def test_read_wrdata_raises_on_bad_input(tmp_path):
    with pytest.raises(MeasError, match="no such file"):
        read_wrdata(tmp_path / "none.txt", ["a"])
    with pytest.raises(MeasError, match="empty"):
        read_wrdata(write(tmp_path / "e.txt", "\n"), ["a"])
    with pytest.raises(MeasError, match="monotonic"):
        read_wrdata(write(tmp_path / "m.txt", "0 1\n2 1\n1 1\n"), ["a"])
    with pytest.raises(MeasError, match="NaN"):
        read_wrdata(write(tmp_path / "n.txt", "0 1\n1 nan\n"), ["a"])
    with pytest.raises(MeasError, match="do not fit"):
        read_wrdata(write(tmp_path / "c.txt", "0 1 2\n1 1 2\n"), ["a", "b", "c"])
    with pytest.raises(MeasError, match="no column"):
        read_wrdata(write(tmp_path / "h.txt", "time v(a)\n0 1\n1 1\n"), ["v(b)"])


# NETLIST CONTENT

IP = """* ring cell
.subckt cell in out vdd vss
XM1 out in vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2 out in vss vss sg13_lv_nmos
+ w = 0.5u l = 0.13u
{extra}
.ends
"""


def test_netlist_with_kit_devices_passes():
    netlist_is_transistors(IP.format(extra="c1 out vss 1f\n* e1 a b c d 1"))


@pytest.mark.parametrize("line", ["e1 out vss in vss 2", "B1 out vss v=v(in)", "Gx out vss in vss 1m",
                                  "s1 out vss in vss sw", "a1 in out buffer"])
def test_netlist_with_ideal_element_fails(line):
    with pytest.raises(MeasError, match="ideal"):
        netlist_is_transistors(IP.format(extra=line))


def test_netlist_without_kit_device_fails():
    with pytest.raises(MeasError, match="no kit MOS"):
        netlist_is_transistors(".subckt cell a b\nXM1 a b a a nokit_nmos w=1u l=1u\nr1 a b 1k\n.ends\n")


def test_ideal_source_outside_subckt_is_allowed():
    netlist_is_transistors(IP.format(extra="") + "e1 a 0 b 0 1\n")
