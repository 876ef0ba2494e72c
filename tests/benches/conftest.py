import pytest

from bench_harness import run_bench


@pytest.fixture
def bench(tmp_path):
    def run(name, stand_ins, **options):
        return run_bench(name, stand_ins, tmp_path, **options)

    return run
