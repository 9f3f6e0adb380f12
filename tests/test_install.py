"""What a regular install holds, and which clone a command runs in"""

import os
import re
import shutil
import subprocess
import sys
import warnings
from pathlib import Path

import pytest
from setuptools.config.pyprojecttoml import read_configuration

from onsetcontour import project

ROOT = Path(__file__).resolve().parent.parent
FIND = '[tool.setuptools.packages.find]\ninclude = ["onsetcontour*"]\n'
HAND_LISTED = '[tool.setuptools]\npackages = ["onsetcontour", "onsetcontour.devices"]\n'
IGNORED = shutil.ignore_patterns("__pycache__", "*.egg-info")


def installed_packages(pyproject):
    """The packages that setuptools takes from a pyproject.toml, with its package discovery run as a build runs it."""
    # setuptools 65 warns that [tool.setuptools] is beta on every read
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        config = read_configuration(Path(pyproject), expand=True)
    packages = config.get("tool", {}).get("setuptools", {}).get("packages")
    if packages is None:
        raise AssertionError(f"{pyproject} lists no packages and has no [tool.setuptools.packages.find]")
    return set(packages)


def package_folders(root):
    """Every folder under onsetcontour/ that holds an __init__.py, as a dotted package name."""
    return {".".join(path.parent.relative_to(root).parts) for path in (Path(root) / "onsetcontour").rglob("__init__.py")}


def source_tree(folder, configuration=None):
    """pyproject.toml and the package, copied, with the [tool.setuptools] part swapped for configuration."""
    folder.mkdir(parents=True)
    text = (ROOT / "pyproject.toml").read_text()
    if configuration is not None:
        assert FIND in text, "pyproject.toml no longer finds its packages with the include this test swaps out"
        text = text.replace(FIND, configuration)
    (folder / "pyproject.toml").write_text(text)
    shutil.copytree(ROOT / "onsetcontour", folder / "onsetcontour", ignore=IGNORED)
    return folder


def without_pythonpath(**extra):
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    environment.update(extra)
    return environment


# Package discovery

def test_install_takes_every_package_folder():
    installed, folders = installed_packages(ROOT / "pyproject.toml"), package_folders(ROOT)
    print(f"setuptools installs {sorted(installed)}; package folders {sorted(folders)}")
    assert "onsetcontour.solver" in folders
    assert installed == folders


def test_hand_listed_packages_miss_a_new_folder(tmp_path):
    source = source_tree(tmp_path / "listed", HAND_LISTED)
    (source / "onsetcontour" / "extra").mkdir()
    (source / "onsetcontour" / "extra" / "__init__.py").write_text("")
    missing = package_folders(source) - installed_packages(source / "pyproject.toml")
    print(f"hand-listed configuration misses {sorted(missing)}")
    assert missing == {"onsetcontour.solver", "onsetcontour.extra"}


def test_found_packages_take_a_new_folder(tmp_path):
    source = source_tree(tmp_path / "found", FIND)
    (source / "onsetcontour" / "extra").mkdir()
    (source / "onsetcontour" / "extra" / "__init__.py").write_text("")
    print("package discovery with an extra folder")
    assert installed_packages(source / "pyproject.toml") == package_folders(source)
    assert "onsetcontour.extra" in package_folders(source)


def test_garbled_or_missing_pyproject_fails(tmp_path):
    source = source_tree(tmp_path / "garbled")
    path = source / "pyproject.toml"
    path.write_text(path.read_text().replace("[tool.setuptools.packages.find]", "[tool.setuptools.packages.find"))
    print("a pyproject.toml with an unclosed table, one with no package configuration, and none at all")
    with pytest.raises(ValueError, match="end of a table"):
        installed_packages(path)
    path.write_text('[project]\nname = "onsetcontour"\nversion = "0.1.0"\n')
    with pytest.raises(AssertionError, match="lists no packages"):
        installed_packages(path)
    path.unlink()
    with pytest.raises(Exception, match="does not exist"):
        installed_packages(path)


# A regular build

def built(source, lib):
    """setuptools' build_py of a source tree into lib: the files that a wheel of it would carry."""
    done = subprocess.run([sys.executable, "-c", "from setuptools import setup; setup()", "-q", "build_py", "--build-lib",
                           str(lib)], cwd=source, capture_output=True, text=True, env=without_pythonpath())
    assert done.returncode == 0, done.stdout + done.stderr
    return lib


def loaded_from(lib, source, cwd):
    """Import every module of the source tree from lib alone, as a console script would, and say where each came
    from. -P keeps the working folder off sys.path."""
    modules = sorted(".".join(path.relative_to(source).with_suffix("").parts).removesuffix(".__init__")
                     for path in (source / "onsetcontour").rglob("*.py") if path.name != "__main__.py")
    code = ("import importlib, sys\n"
            "for name in sys.argv[1:]:\n"
            "    importlib.import_module(name)\n"
            "    print(name, sys.modules[name].__file__)\n")
    done = subprocess.run([sys.executable, "-P", "-c", code, *modules], cwd=cwd, capture_output=True, text=True,
                          env=without_pythonpath(PYTHONPATH=str(lib)))
    found = dict(line.split(" ", 1) for line in done.stdout.splitlines())
    return done, modules, found


def test_regular_build_carries_every_module(tmp_path):
    source = source_tree(tmp_path / "source")
    lib = built(source, tmp_path / "lib")
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    done, modules, found = loaded_from(lib, source, elsewhere)
    print(f"{len(found)} of {len(modules)} modules imported from the build")
    assert done.returncode == 0, done.stderr[-2000:]
    assert sorted(found) == modules
    outside = {name: path for name, path in found.items() if not Path(path).is_relative_to(lib)}
    assert not outside, f"modules that came from another install: {outside}"


def test_hand_listed_build_lacks_the_solver(tmp_path):
    source = source_tree(tmp_path / "source", HAND_LISTED)
    lib = built(source, tmp_path / "lib")
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    print("the hand-listed build: onsetcontour/solver is missing, so the package does not import from it alone")
    assert not (lib / "onsetcontour" / "solver").exists()
    done, modules, found = loaded_from(lib, source, elsewhere)
    from_lib = done.returncode == 0 and all(Path(path).is_relative_to(lib) for path in found.values())
    assert not from_lib


# Which clone a command runs in

def make_clone(folder):
    """A clone as far as the commands need one: pyproject.toml, decks/, signoff/, results/ and the package."""
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "pyproject.toml", folder)
    for part in ("decks", "signoff", "results", "onsetcontour"):
        shutil.copytree(ROOT / part, folder / part, ignore=IGNORED)
    return folder


def pending(cwd, package, module="onsetcontour", isolated=True):
    """onsetcontour pending with the package taken from the clone package: -P runs it as the installed console
    script does, and without -P the working folder comes first, as in signoff's patched copy."""
    flags = ["-P"] if isolated else []
    return subprocess.run([sys.executable, *flags, "-m", module, "pending"], cwd=cwd, capture_output=True, text=True,
                          env=without_pythonpath(PYTHONPATH=str(package)))


def refused(done, *names):
    print(f"exit {done.returncode}: {done.stderr.strip()}")
    lines = done.stderr.strip().splitlines()
    assert done.returncode == 1 and len(lines) == 1 and "Traceback" not in done.stderr, done.stdout + done.stderr
    assert lines[0].startswith("onsetcontour: this command runs inside the clone ")
    for name in names:
        assert str(name) in lines[0]
    return lines[0]


@pytest.fixture(scope="module")
def clones(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clones")
    return make_clone(folder / "first"), make_clone(folder / "second"), folder


def test_command_in_another_clone_is_refused(clones):
    first, second, _ = clones
    line = refused(pending(second / "signoff", first), second, first)
    assert line.endswith(f"comes from the clone {first}; run pip install -e . in {second}")


def test_benchmark_in_another_clone_is_refused(clones):
    first, second, _ = clones
    done = subprocess.run([sys.executable, "-P", "-m", "onsetcontour.benchmark", "--solver"], cwd=second, capture_output=True,
                          text=True, env=without_pythonpath(PYTHONPATH=str(first), PDK_ROOT=str(second / "no-kit")))
    refused(done, second, first)


def test_command_outside_every_clone_uses_the_package_clone(clones):
    first, _, folder = clones
    elsewhere = folder / "elsewhere"
    elsewhere.mkdir(exist_ok=True)
    done = pending(elsewhere, first)
    print(done.stdout.splitlines()[-1])
    assert done.returncode == 0, done.stderr
    assert f"in {first / 'results'} stands" in done.stdout


def test_command_in_a_subfolder_of_the_package_clone_runs(clones):
    first, _, _ = clones
    done = pending(first / "decks", first)
    print(done.stdout.splitlines()[-1])
    assert done.returncode == 0, done.stderr
    assert f"in {first / 'results'} stands" in done.stdout


def test_patched_copy_runs_its_own_package(clones):
    first, second, _ = clones
    done = pending(second, first, isolated=False)
    print(done.stdout.splitlines()[-1])
    assert done.returncode == 0, done.stderr
    assert f"in {second / 'results'} stands" in done.stdout


def test_package_outside_a_clone_is_refused_inside_one(tmp_path, monkeypatch):
    package = tmp_path / "site-packages" / "onsetcontour"
    package.mkdir(parents=True)
    monkeypatch.setattr(project, "PACKAGE", package)
    print("a package installed outside any clone, run inside this clone")
    with pytest.raises(project.ProjectError, match=re.escape(f"clone {ROOT}, but the installed package at {package} lies in no clone")):
        project.check_clone(ROOT / "tests")
    project.check_clone(tmp_path)


# What marks a clone

def marked(folder, pyproject):
    for part in ("decks", "signoff"):
        (folder / part).mkdir(parents=True, exist_ok=True)
    (folder / "pyproject.toml").write_text(pyproject)
    return folder


def test_clone_marks(tmp_path):
    print("a clone needs decks/, signoff/ and a pyproject.toml that names onsetcontour")
    assert project.is_clone(marked(tmp_path / "named", '[project]\nname = "onsetcontour"\n'))
    assert not project.is_clone(marked(tmp_path / "other", '[project]\nname = "otherproject"\n'))
    assert not project.is_clone(marked(tmp_path / "scalar", 'project = 3\n'))
    lacking = marked(tmp_path / "lacking", '[project]\nname = "onsetcontour"\n')
    (lacking / "signoff").rmdir()
    assert not project.is_clone(lacking)
    assert project.clone_of(tmp_path / "named" / "decks") == tmp_path / "named"
    assert project.clone_of(tmp_path / "other" / "decks") is None


def test_garbled_pyproject_beside_decks_and_signoff_is_refused(tmp_path):
    folder = marked(tmp_path / "garbled", '[project\nname = "onsetcontour"\n')
    print("a folder with decks/ and signoff/ whose pyproject.toml is not TOML")
    with pytest.raises(project.ProjectError, match="pyproject.toml cannot be read"):
        project.clone_of(folder / "decks")
    (folder / "pyproject.toml").write_bytes(b"\xff\xfe\x00")
    with pytest.raises(project.ProjectError, match="pyproject.toml cannot be read"):
        project.is_clone(folder)
