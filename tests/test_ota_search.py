import tomllib

import optuna

from veelay import ota_sizing
from veelay.blocks import ota


def test_sizes_file_reads_back():
    designs = {"ota": dict(ota.read_sizes(), written_by="a command")}
    assert tomllib.loads(ota_sizing.sizes_text(designs)) == designs


def test_sizes_file_names_each_command():
    design = dict(ota.read_sizes(), written_by="python -m veelay.ota_sizing --design ota --trials 7 --seed 3 --write")
    text = ota_sizing.sizes_text({"ota": design})
    assert 'written_by = "python -m veelay.ota_sizing --design ota --trials 7 --seed 3 --write"' in text
    assert tomllib.loads(text)["ota"] == design


def test_search_space_is_drawable():
    study = optuna.create_study(sampler=optuna.samplers.RandomSampler(seed=5))
    for _ in range(20):
        design = ota_sizing.space(study.ask(), ota.read_sizes())
        sizes = ota.layout_sizes(design)
        for part in ("pair", "load", "second"):
            for value in (sizes[part]["width"], sizes[part]["length"]):
                assert round(value / ota_sizing.GRID, 6) == round(value / ota_sizing.GRID)
        assert sizes["pair"]["fingers"] % 4 == 0
        assert all(count % 2 == 0 for count in sizes["bias"]["branches"].values())
        assert sizes["second"]["fingers"] % 2 == 0


def test_seed_trial_is_the_start():
    start = ota.read_sizes()
    study = optuna.create_study()
    study.enqueue_trial(ota_sizing.parameters(start))
    assert ota_sizing.space(study.ask(), start) == start


def test_search_runs_with_a_fixed_seed(tmp_path):
    # two trials of the deglitcher's design at the first two points, enough to run every step once
    best, records = ota_sizing.optimise("ota_deglitcher", ota.read_sizes(), 2, 1, 2, tmp_path, log=lambda line: None)
    assert len(records) == 2
    assert records[0]["design"] == ota.read_sizes()
    assert best in records
    assert set(records[0]["results"]) >= set(ota_sizing.FIRST)


def test_refinement_stays_near_its_start():
    start = ota.read_sizes()
    given = ota_sizing.parameters(start)
    study = optuna.create_study(sampler=optuna.samplers.RandomSampler(seed=9))
    for _ in range(30):
        drawn = ota_sizing.parameters(ota_sizing.space(study.ask(), start, near=0.1))
        for name, value in drawn.items():
            if isinstance(value, int):
                assert abs(value - given[name]) <= (8 if name == "pair_fingers" else 4), name
            else:
                assert abs(value - given[name]) <= max(ota_sizing.GRID, 0.1 * given[name]) + 1e-9, name
