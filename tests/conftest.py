import json

import pytest

DESIGN = "designs/dda.json"


@pytest.fixture
def record():
    with open(DESIGN) as stream:
        return json.load(stream)


@pytest.fixture
def record_file(tmp_path):
    def write(record):
        path = tmp_path / "dda.json"
        path.write_text(json.dumps(record))
        return path

    return write
