# ------------------------------------------------------------------
# test_swept_tables.py: the tables that pytest takes by path
# ------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from conftest import _swept

REDUCED = Path(__file__).parent / "cases" / "tables"


def test_the_reduced_table_is_refused():
    with pytest.raises(AssertionError, match="generated_by is not that of a full sweep"):
        _swept(REDUCED)


def test_a_folder_without_an_index_is_refused(tmp_path):
    with pytest.raises(AssertionError, match="holds no index.json"):
        _swept(tmp_path)


def test_an_index_of_another_grid_is_refused(tmp_path):
    index = json.loads((REDUCED / "index.json").read_text())
    index["generated_by"] = "ulucap tables"
    (tmp_path / "index.json").write_text(json.dumps(index))
    with pytest.raises(AssertionError, match="is not that of a full sweep"):
        _swept(tmp_path)


def test_a_full_index_with_a_missing_file_is_refused(tmp_path, full_tables):
    shutil.copy(Path(full_tables) / "index.json", tmp_path / "index.json")
    with pytest.raises(AssertionError, match="lacks"):
        _swept(tmp_path)
