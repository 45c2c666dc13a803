# ========================================================================
# test_package.py  declared dependencies and module headers
# ========================================================================
import ast
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

def third_party_imports(path, local):
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            names = [node.module]
        else:
            continue
        found |= {name.split(".")[0] for name in names}
    return {name for name in found - local if name not in sys.stdlib_module_names}


def sources():
    return sorted((ROOT / "src").rglob("*.py")) + sorted((ROOT / "layout").rglob("*.py")) + \
        sorted((ROOT / "tests").glob("*.py"))


def requirement_name(text):
    return re.match(r"[A-Za-z0-9._-]+", text)[0].lower()


@pytest.fixture(scope="module")
def project():
    return tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]


def test_every_imported_package_is_declared(project):
    declared = {requirement_name(text) for text in project["dependencies"]}
    for extra in project["optional-dependencies"].values():
        declared |= {requirement_name(text) for text in extra}
    local = {path.stem for path in sources()} | {"cesta_noise"}
    imported = {}
    for path in sources():
        for name in third_party_imports(path, local):
            imported.setdefault(name.lower(), []).append(path.relative_to(ROOT).as_posix())
    assert {"numpy", "scipy", "matplotlib", "klayout", "pytest"} <= set(imported)
    missing = {name: paths for name, paths in imported.items() if name not in declared}
    assert missing == {}


def test_package_needs_only_numpy_and_scipy(project):
    assert sorted(requirement_name(text) for text in project["dependencies"]) == ["numpy", "scipy"]
    extras = {name: sorted(requirement_name(text) for text in texts)
              for name, texts in project["optional-dependencies"].items()}
    assert extras["plot"] == ["matplotlib"] and extras["layout"] == ["klayout"] and "pytest" in extras["test"]


def test_readme_set_up_names_the_packages_and_their_installation(project):
    text = (ROOT / "README.md").read_text()
    set_up = re.search(r"^## Set-up\n(.*?)^## ", text, re.S | re.M)[1]
    for name in ["numpy", "scipy", "matplotlib", "klayout", "pytest"]:
        assert name in set_up, name
    for extra in project["optional-dependencies"]:
        assert extra in set_up, extra
    assert 'pip install ".[' in set_up


# ------------------------------------------------------------------------
# Module headers
# ------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["fit", "cli", "ngspice", "sizes"])
def test_module_has_banner_and_no_summary_docstring(name):
    text = (ROOT / "src/cesta_noise" / f"{name}.py").read_text()
    assert re.match(rf"# =+\n# {name}\.py  \S[^\n]*\n# =+\n", text)
    assert ast.get_docstring(ast.parse(text)) is None
