# ----------------------------------------------------------------------------------------------
# test_layout_picture.py  refusals of the layout picture script
# ----------------------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("layout_picture", ROOT / "doc" / "layout_picture.py")
picture = importlib.util.module_from_spec(spec)
spec.loader.exec_module(picture)


def test_usage_without_a_name():
    with pytest.raises(SystemExit, match="usage"):
        picture.main([])


def test_missing_gds_is_refused():
    with pytest.raises(SystemExit, match="no .*nokit_block.gds"):
        picture.main(["--draft", "nokit_block"])
