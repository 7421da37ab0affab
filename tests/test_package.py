"""The package list of pyproject.toml: every folder of slant/ that is a package is installed."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_every_package_is_listed():
    listed = set(tomllib.loads((ROOT / "pyproject.toml").read_text())["tool"]["setuptools"]["packages"])
    found = {".".join(init.parent.relative_to(ROOT).parts) for init in (ROOT / "slant").rglob("__init__.py")}
    assert found == listed


def test_post_scripts_of_the_configurations_are_in_measure():
    # a bench's post script is a module of slant/measure/ (README, section Layout)
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        data = tomllib.loads(config.read_text())
        for bench in data.get("bench", []):
            if "post" in bench:
                module = bench["post"].split(" -m ")[1].split()[0]
                assert module.startswith("slant.measure."), (config.name, module)
                assert (ROOT / (module.replace(".", "/") + ".py")).is_file(), module
