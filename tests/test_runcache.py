import threading
import time

import pytest

from omelock import runcache

CELLS = """* cells
.include "{root}/models/coil.spice"
.subckt tdc in out vdd vss
xs in out vdd vss stage
.ends
.subckt stage a b vdd vss
xm1 b a vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt div30 ck fdiv vdd vss
xf ck fdiv vdd vss flop
.ends
.subckt flop d q vdd vss
xm1 q d vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""

DECK = """div30 bench
.include {header}
.include {cells}
.include schedule.spice
xdut ck fdiv vdd 0 div30
.control
run
wrdata out.txt v(fdiv)
.endc
"""


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "root"
    (root / "models").mkdir(parents=True)
    (root / "models" / "coil.spice").write_text(".subckt coil a b\nl1 a b 1n\n.ends\n")
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "models.lib").write_text("* kit models\n")
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text(f".lib {kit}/models.lib mos_tt\n.temp 25\n")
    (run / "cells.spice").write_text(CELLS.format(root=root))
    (run / "schedule.spice").write_text("vfref fref 0 pwl(0 0 1n 1.2)\n")
    (run / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath {root} )\n")
    deck = run / "bench.sp"
    deck.write_text(DECK.format(header=run / "header.spice", cells=run / "cells.spice"))
    return root, kit, run, deck


def key_of(project, outputs=("out.txt",)):
    root, kit, run, deck = project
    return runcache.key(deck, run, outputs, root, kit)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_key_ignores_a_subcircuit_the_deck_does_not_reach(project):
    before = key_of(project)
    edit(project[2] / "cells.spice", "xm1 b a vss vss sg13_lv_nmos w=1u l=0.13u", "xm1 b a vss vss sg13_lv_nmos w=1u l=0.26u")
    assert key_of(project) == before


def test_key_follows_a_subcircuit_reached_through_another(project):
    before = key_of(project)
    edit(project[2] / "cells.spice", "xm1 q d vss vss sg13_lv_nmos w=1u l=0.13u", "xm1 q d vss vss sg13_lv_nmos w=2u l=0.13u")
    assert key_of(project) != before


def test_key_follows_included_files_the_outputs_and_the_spiceinit(project):
    root, kit, run, deck = project
    first = key_of(project)
    edit(run / "schedule.spice", "1n", "2n")
    second = key_of(project)
    assert second != first
    assert key_of(project, ("other.txt",)) != second
    edit(run / ".spiceinit", "num_threads=1", "num_threads=2")
    assert key_of(project) != second
    edit(run / "header.spice", "mos_tt", "mos_ss")
    assert key_of(project) not in (first, second)


def test_key_is_the_same_in_a_copy_of_the_project_elsewhere(project, tmp_path):
    root, kit, run, deck = project
    before = key_of(project)
    other = tmp_path / "copy"
    (other / "models").mkdir(parents=True)
    (other / "models" / "coil.spice").write_text((root / "models" / "coil.spice").read_text())
    (run / "cells.spice").write_text(CELLS.format(root=other))
    (run / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath {other} )\n")
    assert runcache.key(deck, run, ("out.txt",), other, kit) == before


def test_kit_files_are_keyed_by_path_and_a_missing_include_is_uncacheable(project):
    root, kit, run, deck = project
    before = key_of(project)
    (kit / "models.lib").write_text("* changed kit models\n")
    assert key_of(project) == before
    (run / "schedule.spice").unlink()
    with pytest.raises(runcache.Uncacheable):
        key_of(project)


class Runner:
    """Stands in for ngspice: writes the output and the log, and counts its runs."""

    def __init__(self, folder, delay=0.0, fail=False):
        self.folder, self.delay, self.fail, self.count = folder, delay, fail, 0

    def __call__(self):
        self.count += 1
        time.sleep(self.delay)
        if self.fail:
            raise RuntimeError("ngspice failed")
        (self.folder / "out.txt").write_text(f"time v(fdiv)\n0 {self.count}\n1 {self.count}\n")
        (self.folder / "bench.log").write_text("log of the run\n")
        return "log of the run\n", 12.5


def test_a_stored_run_is_copied_into_a_second_folder_and_costs_nothing(project, tmp_path):
    root, kit, run, deck = project
    store = runcache.Store(tmp_path / "store")
    runner = Runner(run)
    assert store.run(deck, run, ["out.txt"], runner, root, kit) == ("log of the run\n", 12.5)
    (run / "out.txt").unlink()
    (run / "bench.log").unlink()
    assert store.run(deck, run, ["out.txt"], runner, root, kit) == ("log of the run\n", 0.0)
    assert runner.count == 1 and store.reused == 1
    assert (run / "out.txt").read_text().splitlines()[1] == "0 1"
    assert (run / "bench.log").read_text() == "log of the run\n"


def test_a_changed_deck_is_run_again(project, tmp_path):
    root, kit, run, deck = project
    store = runcache.Store(tmp_path / "store")
    runner = Runner(run)
    store.run(deck, run, ["out.txt"], runner, root, kit)
    edit(run / "cells.spice", "xm1 q d vss vss sg13_lv_nmos w=1u l=0.13u", "xm1 q d vss vss sg13_lv_nmos w=2u l=0.13u")
    assert store.run(deck, run, ["out.txt"], runner, root, kit)[1] == 12.5
    assert runner.count == 2 and store.reused == 0


def test_a_failed_run_is_not_stored(project, tmp_path):
    root, kit, run, deck = project
    store = runcache.Store(tmp_path / "store")
    with pytest.raises(RuntimeError):
        store.run(deck, run, ["out.txt"], Runner(run, fail=True), root, kit)
    runner = Runner(run)
    store.run(deck, run, ["out.txt"], runner, root, kit)
    assert runner.count == 1 and store.reused == 0


def test_an_uncacheable_deck_is_always_run(project, tmp_path):
    root, kit, run, deck = project
    (run / "schedule.spice").unlink()
    store = runcache.Store(tmp_path / "store")
    runner = Runner(run)
    store.run(deck, run, ["out.txt"], runner, root, kit)
    store.run(deck, run, ["out.txt"], runner, root, kit)
    assert runner.count == 2 and store.reused == 0


def test_two_asking_at_once_run_it_once(project, tmp_path):
    root, kit, run, deck = project
    store = runcache.Store(tmp_path / "store")
    runner = Runner(run, delay=0.3)
    results = []
    threads = [threading.Thread(target=lambda: results.append(store.run(deck, run, ["out.txt"], runner, root, kit)))
               for _ in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert runner.count == 1 and store.reused == 1
    assert sorted(seconds for _, seconds in results) == [0.0, 12.5]


def test_key_ignores_comment_lines_such_as_the_bench_name_in_the_cells_file(project):
    before = key_of(project)
    edit(project[2] / "cells.spice", "* cells", "* The cells of bench loop")
    assert key_of(project) == before
