import multiprocessing
import pathlib
import pickle
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from model import bench, store

INPUTS = {"netlist": ".subckt lpf vctrl c1 gnd\nR1 vctrl x 8k\n.ends", "header": ".temp 27", "supplies": (1.2, 2.5, 27.0),
          "ngspice": "ngspice-45 : Circuit level simulation program"}


def counted(value, tally, folder, scale=2.0):
    """A step that counts its runs in tally and returns arrays, as the block steps do."""
    with open(tally, "a") as handle:
        handle.write(f"{folder}\n")
    return {"time": np.linspace(0, 1e-9, 5) * value, "rl_p": np.arange(4, dtype=np.int32), "beta": scale * value}


def slow(value, tally, folder):
    time.sleep(0.5)
    return counted(value, tally, folder)


def table(corner, folder, workers=4, pool=None):
    return corner


def failing(tally, folder):
    counted(1, tally, folder)
    raise RuntimeError("simulation stopped")


def runs(tally):
    return pathlib.Path(tally).read_text().splitlines() if pathlib.Path(tally).exists() else []


# KNOWN ANSWER
def test_a_stored_step_reads_back_as_simulated_and_runs_once(tmp_path):
    tally = str(tmp_path / "tally")
    steps = store.Store(INPUTS, tmp_path / "steps")
    first, made = steps.run(counted, (3, tally, tmp_path / "a"))
    second, read = steps.run(counted, (3, tally, tmp_path / "b"))
    assert runs(tally) == [str(tmp_path / "a")]
    assert made.here and not read.here
    assert read.cpu_s == made.cpu_s and read.folder == made.folder
    assert second.keys() == first.keys() and second["beta"] == 6.0
    for name in ("time", "rl_p"):
        assert second[name].dtype == first[name].dtype
        assert np.array_equal(second[name], first[name])
    assert second["time"].tobytes() == (np.linspace(0, 1e-9, 5) * 3).tobytes()


def test_a_new_store_reads_what_another_one_stored(tmp_path):
    tally = str(tmp_path / "tally")
    store.Store(INPUTS, tmp_path / "steps").run(counted, (3, tally, "a"))
    value, origin = store.Store(dict(INPUTS), tmp_path / "steps").run(counted, (3, tally, "b"))
    assert not origin.here and value["beta"] == 6.0 and len(runs(tally)) == 1


# KEY
def test_arguments_netlist_and_source_change_the_key(tmp_path):
    steps = store.Store(INPUTS, tmp_path)
    base = steps.key(counted, (3, "tally", "a"))
    assert steps.key(counted, (3, "tally", "a")) == base
    assert steps.key(counted, (3.0000000001, "tally", "a")) != base
    assert steps.key(counted, (3, "tally", "a"), {"scale": 2.5}) != base
    assert steps.key(slow, (3, "tally", "a")) != base
    other = dict(INPUTS, netlist=INPUTS["netlist"].replace("8k", "8.2k"))
    assert store.Store(other, tmp_path).key(counted, (3, "tally", "a")) != base
    assert store.Store(dict(INPUTS, ngspice="ngspice-44"), tmp_path).key(counted, (3, "tally", "a")) != base

    arguments = store.keyed_arguments(counted, (3, "tally", "a"))
    sources = store.module_sources(__name__)
    assert store.key("counted", arguments, INPUTS, sources) == store.key("counted", arguments, INPUTS, dict(sources))
    changed = dict(sources, **{"model.blocks": sources.get("model.blocks", "") + "\nSETTLE = 2e-9\n"})
    assert store.key("counted", arguments, INPUTS, changed) != store.key("counted", arguments, INPUTS, sources)


def test_the_run_folder_and_the_pool_stay_out_of_the_key(tmp_path):
    steps = store.Store(INPUTS, tmp_path)
    assert steps.key(counted, (3, "tally", tmp_path / "model" / "pulse")) == \
        steps.key(counted, (3, "tally"), {"folder": "build/signoff/apprel/spec/ramp/tt/pulse"})
    with ThreadPoolExecutor(max_workers=1) as pool:
        assert steps.key(table, ("tt", "a"), {"pool": pool}) == steps.key(table, ("tt", "b", 2))


def test_defaults_count_as_given_and_arrays_by_value(tmp_path):
    steps = store.Store(INPUTS, tmp_path)
    assert steps.key(counted, (3, "tally", "a")) == steps.key(counted, (3, "tally", "a", 2.0))
    shape = {"time": np.linspace(-1, 1, 7), "rl_p": np.ones(7)}
    again = pickle.loads(pickle.dumps(shape))
    assert store.encoded(shape) == store.encoded(again)
    assert store.encoded(np.float64(0.1)) == store.encoded(0.1)
    assert store.encoded(np.linspace(-1, 1, 7)) != store.encoded(np.linspace(-1, 1, 7).astype(np.float32))
    with pytest.raises(store.StoreError, match="set"):
        store.encoded({1, 2})


def test_module_sources_follow_the_project_imports(tmp_path):
    package = tmp_path / "bench"
    package.mkdir()
    (package / "__init__.py").write_text("")
    (package / "ring.py").write_text("import numpy as np\nfrom bench import measure\n")
    (package / "measure.py").write_text("import math\n")
    (package / "other.py").write_text("")
    found = store.module_sources("bench.ring", tmp_path)
    assert sorted(found) == ["bench", "bench.measure", "bench.ring"]
    assert store.module_sources("model.blocks").keys() >= {"model.blocks", "bench.spice", "bench.measure", "bench.ring",
                                                            "model.detector"}


def test_netlist_comments_stay_out_of_the_key():
    cells = "* ring_vco\n.subckt ring_vco a b\nQ1 a b 0 npn13G2\n.ends\n"
    assert store.without_comments("* The cells of bench model\n" + cells) == \
        store.without_comments("* The cells of bench ramp\n" + cells)
    assert "Q1 a b 0 npn13G2" in store.without_comments(cells)


# CONCURRENCY
def ask(folder, tally, where, results):
    value, origin = store.Store(INPUTS, folder).run(slow, (5, tally, where))
    results.put((value["beta"], origin.here))


def test_two_processes_asking_for_one_key_simulate_it_once(tmp_path):
    tally = str(tmp_path / "tally")
    context = multiprocessing.get_context("fork")
    results = context.Queue()
    workers = [context.Process(target=ask, args=(tmp_path / "steps", tally, tmp_path / name, results))
               for name in ("model", "jitter")]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join(30)
    assert [worker.exitcode for worker in workers] == [0, 0]
    found = sorted(results.get(timeout=5) for _ in workers)
    assert found == [(10.0, False), (10.0, True)]
    assert len(runs(tally)) == 1


def test_a_failed_step_leaves_no_entry_and_the_next_asker_simulates_it(tmp_path):
    tally = str(tmp_path / "tally")
    steps = store.Store(INPUTS, tmp_path / "steps")
    with pytest.raises(RuntimeError, match="simulation stopped"):
        steps.run(failing, (tally, "a"))
    assert not list((tmp_path / "steps").rglob("*.pickle")) and not list((tmp_path / "steps").rglob("*.tmp"))
    with pytest.raises(RuntimeError):
        steps.run(failing, (tally, "b"))
    assert len(runs(tally)) == 2


# DAMAGED ENTRIES
def test_a_garbled_entry_stops_with_an_error(tmp_path):
    tally = str(tmp_path / "tally")
    steps = store.Store(INPUTS, tmp_path / "steps")
    steps.run(counted, (3, tally, "a"))
    path = steps.path(counted, steps.key(counted, (3, tally, "a")))
    path.write_bytes(path.read_bytes()[:40])
    with pytest.raises(store.StoreError, match="can't be read"):
        steps.run(counted, (3, tally, "b"))
    assert len(runs(tally)) == 1 and path.exists()


def test_an_entry_of_another_key_stops_with_an_error(tmp_path):
    tally = str(tmp_path / "tally")
    steps = store.Store(INPUTS, tmp_path / "steps")
    steps.run(counted, (3, tally, "a"))
    steps.run(counted, (4, tally, "a"))
    three = steps.path(counted, steps.key(counted, (3, tally, "a")))
    four = steps.path(counted, steps.key(counted, (4, tally, "a")))
    four.write_bytes(three.read_bytes())
    with pytest.raises(store.StoreError, match="does not hold the entry of its key"):
        steps.run(counted, (4, tally, "b"))


# BENCH STEPS
def test_shared_steps_say_where_their_result_came_from(tmp_path, capsys):
    tally = str(tmp_path / "tally")
    shared = store.Store(INPUTS, tmp_path / "steps")
    first = bench.Jobs(1, bench.Steps(shared))
    value = first.submit("value", lambda: 3)
    made = first.share("realignment pulse", counted, value, tally, tmp_path / "model")
    first.wait()
    second = bench.Steps(shared)
    read = second.shared("realignment pulse", counted, 3, tally, tmp_path / "ramp")
    first.pool.shutdown(wait=True)

    assert np.array_equal(made.result()["time"], read["time"]) and len(runs(tally)) == 1
    log = capsys.readouterr().out
    assert "step realignment pulse: simulated here" in log
    assert "step realignment pulse: read from the store after" in log and "simulated in" in log
    assert second.table()[0].endswith("s CPU where simulated)") and first.steps.table()[-1].endswith("simulated here")
