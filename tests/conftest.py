import tomllib

import pytest

from fiemo import cli


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """build/tsense of one `fiemo build tsense` into a folder of its own, shared by the tests of its cells."""
    out = tmp_path_factory.mktemp("build")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(cli, "BUILD", out)
        assert cli.main(["build", "tsense"]) == 0
    return out / "tsense"


@pytest.fixture(scope="session")
def sizes(built):
    return tomllib.loads((built / "sizes.toml").read_text())
