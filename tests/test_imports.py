import ast
import dataclasses
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
PACKAGE = ROOT / "urban_pi"
PLANTED = Path(__file__).parent / "cases" / "imports_package"
PLANTED_PRIVATE_USE = "imports_package/report.py:12 uses imports_package.units._PICOSECOND"
PLANTED_CIRCLE = "circle imports_package.cell -> imports_package.pin -> imports_package.cell"

# Nested functions and comprehensions bind their names apart from the scope around them.
FUNCTIONS = (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)
SCOPES = (*FUNCTIONS, ast.ListComp, ast.SetComp, ast.DictComp, ast.GeneratorExp)


class ImportWalkError(Exception):
    pass


# MODULES OF A PACKAGE

@dataclasses.dataclass(frozen=True)
class Module:
    name: str
    path: Path
    is_package: bool
    tree: ast.Module


def package_modules(root):
    """Every module of the package in the folder root by its dotted name, parsed and not imported."""
    paths = sorted(root.rglob("*.py"))
    if not paths:
        raise ImportWalkError(f"package folder {root} holds no Python files")
    modules = {}
    for path in paths:
        parts = (root.name, *path.relative_to(root).with_suffix("").parts)
        is_package = parts[-1] == "__init__"
        name = ".".join(parts[:-1] if is_package else parts)
        modules[name] = Module(name, path, is_package, ast.parse(path.read_text(), filename=str(path)))
    return modules


# WHAT AN IMPORT NAMES

def imported_from(module, node):
    """The dotted name of the module an ImportFrom statement reads, a relative one resolved."""
    if node.level == 0:
        return node.module
    package = module.name if module.is_package else module.name.rpartition(".")[0]
    parts = package.split(".")
    if node.level > len(parts):
        raise ImportWalkError(f"{module.path}:{node.lineno} imports from above the top package")
    return ".".join(parts[:len(parts) - node.level + 1] + ([node.module] if node.module else []))


def bindings(module, node, modules):
    """(local name, module, name) for each name an import binds, name None where the local name is the module."""
    if isinstance(node, ast.Import):
        for alias in node.names:
            top = alias.name.partition(".")[0]
            yield (alias.asname, alias.name, None) if alias.asname else (top, top, None)
        return
    base = imported_from(module, node)
    for alias in node.names:
        if f"{base}.{alias.name}" in modules:
            yield alias.asname or alias.name, f"{base}.{alias.name}", None
        elif alias.name != "*":
            yield alias.asname or alias.name, base, alias.name


def targets(module, node, modules):
    """The modules of the package that an import statement loads."""
    # Loading p.x loads p first, as every module of p does, so only p.x is an edge.
    if isinstance(node, ast.Import):
        names = [alias.name for alias in node.names]
    else:
        base = imported_from(module, node)
        names = [f"{base}.{alias.name}" if f"{base}.{alias.name}" in modules else base for alias in node.names]
    return {name for name in names if name in modules}


def private(name):
    return name.startswith("_") and not (name.startswith("__") and name.endswith("__"))


# SCOPES

def outer_parts(scope):
    """The parts of a nested scope that run in the scope around it."""
    if isinstance(scope, (ast.FunctionDef, ast.AsyncFunctionDef)):
        return [*scope.decorator_list, scope.args, *filter(None, [scope.returns])]
    if isinstance(scope, ast.Lambda):
        return [scope.args]
    return [scope.generators[0].iter]


def inner_parts(scope):
    """The parts of a scope that run in it."""
    if isinstance(scope, (ast.Module, ast.FunctionDef, ast.AsyncFunctionDef)):
        return scope.body
    if isinstance(scope, ast.Lambda):
        return [scope.body]
    results = [scope.key, scope.value] if isinstance(scope, ast.DictComp) else [scope.elt]
    loops = [[loop.target, *loop.ifs, *([loop.iter] if index else [])] for index, loop in enumerate(scope.generators)]
    return results + [part for loop in loops for part in loop]


def scope_nodes(parts):
    """The nodes under parts down to each nested scope, of which only the outer parts."""
    for node in parts:
        yield node
        yield from scope_nodes(outer_parts(node) if isinstance(node, SCOPES) else ast.iter_child_nodes(node))


def parameters(scope):
    if not isinstance(scope, FUNCTIONS):
        return set()
    arguments = scope.args
    every = [*arguments.posonlyargs, *arguments.args, *arguments.kwonlyargs, arguments.vararg, arguments.kwarg]
    return {argument.arg for argument in every if argument}


def seen_modules(module, scope, nodes, outer, modules):
    """The local names that stand for modules of the package in a scope."""
    stored = {node.id for node in nodes if isinstance(node, ast.Name) and isinstance(node.ctx, ast.Store)}
    stored |= parameters(scope)
    seen = {local: target for local, target in outer.items() if local not in stored}
    for node in nodes:
        if isinstance(node, (ast.Import, ast.ImportFrom)):
            for local, target, name in bindings(module, node, modules):
                if name is None and target in modules:
                    seen[local] = target
                else:
                    seen.pop(local, None)
    return seen


# PRIVATE NAMES

def module_of(node, seen, modules):
    """The module of the package that an expression stands for, or None."""
    if isinstance(node, ast.Name):
        return seen.get(node.id)
    if isinstance(node, ast.Attribute):
        outer = module_of(node.value, seen, modules)
        if outer and f"{outer}.{node.attr}" in modules:
            return f"{outer}.{node.attr}"
    return None


def scope_names(module, scope, outer, modules):
    """(line, module, name) for each name that a scope takes from a module, module None where unknown."""
    nodes = list(scope_nodes(inner_parts(scope)))
    seen = seen_modules(module, scope, nodes, outer, modules)
    for node in nodes:
        if isinstance(node, SCOPES):
            yield from scope_names(module, node, seen, modules)
        elif isinstance(node, ast.ImportFrom):
            for local, owner, name in bindings(module, node, modules):
                yield node.lineno, owner, name
        elif isinstance(node, ast.Attribute):
            yield node.lineno, module_of(node.value, seen, modules), node.attr


def private_uses(root):
    """Each use, as 'file:line uses module.name', of a private name that belongs to another module of the package."""
    modules = package_modules(root)
    found = set()
    for module in modules.values():
        for line, owner, name in scope_names(module, module.tree, {}, modules):
            foreign = owner in modules and owner != module.name
            if foreign and name and private(name) and f"{owner}.{name}" not in modules:
                found.add((module.path.relative_to(root.parent).as_posix(), line, f"{owner}.{name}"))
    return [f"{path}:{line} uses {name}" for path, line, name in sorted(found)]


# CIRCLES

def import_graph(modules):
    """The modules of the package that each module loads, at module level or in a function."""
    # An import under TYPE_CHECKING is an edge like any other.
    graph = {}
    for module in modules.values():
        statements = [node for node in ast.walk(module.tree) if isinstance(node, (ast.Import, ast.ImportFrom))]
        graph[module.name] = set().union(*(targets(module, node, modules) for node in statements))
    return graph


def paths_back(graph, start, path):
    """The paths from the end of path back to start through modules that sort after start."""
    for target in sorted(graph[path[-1]]):
        if target == start:
            yield [*path, start]
        elif target > start and target not in path:
            yield from paths_back(graph, start, [*path, target])


def circles(root):
    """Each circle of imports once, as 'circle a -> b -> a', starting from the module that sorts first."""
    graph = import_graph(package_modules(root))
    return [f"circle {' -> '.join(chain)}" for start in sorted(graph) for chain in paths_back(graph, start, [start])]


# URBAN-PI

def test_urban_pi_uses_only_public_names_and_has_no_circle():
    assert private_uses(PACKAGE) + circles(PACKAGE) == []


# PLANTED PACKAGE

@pytest.fixture
def planted(tmp_path):
    folder = tmp_path / "imports_package"
    shutil.copytree(PLANTED, folder, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def test_planted_private_use_is_the_only_one_found():
    assert private_uses(PLANTED) == [PLANTED_PRIVATE_USE]


def test_planted_circle_is_the_only_one_found():
    assert circles(PLANTED) == [PLANTED_CIRCLE]


@pytest.mark.parametrize("path, source, found", [
    ("probe.py", "from .units import _PICOSECOND\n", "probe.py:1 uses imports_package.units._PICOSECOND"),
    ("probe.py", "from imports_package.units import _PICOSECOND as SCALE\n",
     "probe.py:1 uses imports_package.units._PICOSECOND"),
    ("probe.py", "from . import units\n\nSCALE = units._PICOSECOND\n",
     "probe.py:3 uses imports_package.units._PICOSECOND"),
    ("probe.py", "import imports_package.units as unit_module\n\nSCALE = unit_module._PICOSECOND\n",
     "probe.py:3 uses imports_package.units._PICOSECOND"),
    ("probe.py", "import imports_package.units\n\nSCALE = imports_package.units._PICOSECOND\n",
     "probe.py:3 uses imports_package.units._PICOSECOND"),
    ("probe.py", "def scale():\n    from . import units\n\n    return units._PICOSECOND\n",
     "probe.py:4 uses imports_package.units._PICOSECOND"),
    ("probe.py", "from . import units\n\n\ndef scale(units=units._PICOSECOND):\n    return units\n",
     "probe.py:4 uses imports_package.units._PICOSECOND"),
    ("probe.py", "from . import _registry\n", "probe.py:1 uses imports_package._registry"),
    ("testbench/probe.py", "from .. import units\n\nSCALE = units._PICOSECOND\n",
     "testbench/probe.py:3 uses imports_package.units._PICOSECOND"),
    ("testbench/probe.py", "from ..units import _PICOSECOND\n",
     "testbench/probe.py:1 uses imports_package.units._PICOSECOND"),
    ("testbench/probe.py", "from . import stimulus\n\nEDGE = stimulus._edge\n",
     "testbench/probe.py:3 uses imports_package.testbench.stimulus._edge"),
    ("testbench/__init__.py", "from . import stimulus\n\nEDGE = stimulus._edge\n",
     "testbench/__init__.py:3 uses imports_package.testbench.stimulus._edge"),
], ids=["relative", "absolute", "module attribute", "alias", "dotted", "in function", "default argument",
        "package name", "level 2 module", "level 2 name", "subpackage sibling", "subpackage init"])
def test_each_form_of_private_use_is_found(planted, path, source, found):
    (planted / path).write_text(source)

    assert private_uses(planted) == sorted([PLANTED_PRIVATE_USE, f"imports_package/{found}"])


@pytest.mark.parametrize("source", [
    "from . import units\n\n\ndef scale(units):\n    return units._PICOSECOND\n",
    "from . import units\n\nSCALES = [units._PICOSECOND for units in ()]\n",
    "from . import units\n\nNAME = units.__name__, units.__file__, units.__spec__\n",
    "import units\n\nSCALE = units._PICOSECOND\n",
    "import multiprocessing.forkserver\n\nSERVER = multiprocessing.forkserver._forkserver\n",
    "_STEP = 2\n\n\ndef step():\n    return _STEP\n",
], ids=["parameter", "comprehension", "dunder", "outside module", "standard library", "own name"])
def test_use_that_is_not_another_modules_private_name_is_not_found(planted, source):
    (planted / "probe.py").write_text(source)

    assert private_uses(planted) == [PLANTED_PRIVATE_USE]


@pytest.mark.parametrize("additions, found", [
    ({"units.py": "from .testbench import sweep\n"},
     ["circle imports_package.testbench.sweep -> imports_package.units -> imports_package.testbench.sweep"]),
    ({"__init__.py": "from . import report\n"},
     ["circle imports_package -> imports_package.report -> imports_package"]),
    ({"units.py": "from . import cell\n", "pin.py": "from . import units\n"},
     ["circle imports_package.cell -> imports_package.pin -> imports_package.units -> imports_package.cell"]),
], ids=["subpackage", "package init", "three modules"])
def test_each_added_circle_is_found(planted, additions, found):
    for path, source in additions.items():
        with open(planted / path, "a") as file:
            file.write(source)

    assert sorted(circles(planted)) == sorted([PLANTED_CIRCLE, *found])


# GARBLED AND MISSING PACKAGES

@pytest.mark.parametrize("path, old, new, error", [
    ("units.py", "def seconds(picoseconds):", "def seconds(picoseconds)", SyntaxError),
    ("testbench/sweep.py", "from .. import units", "from ... import units", ImportWalkError),
], ids=["syntax error", "above the top package"])
def test_garbled_module_fails(planted, path, old, new, error):
    source = (planted / path).read_text()
    assert old in source
    (planted / path).write_text(source.replace(old, new))

    with pytest.raises(error, match=path.rpartition("/")[2]):
        private_uses(planted)
    with pytest.raises(error, match=path.rpartition("/")[2]):
        circles(planted)


@pytest.mark.parametrize("made", [True, False], ids=["no python files", "missing"])
def test_folder_without_python_files_fails(tmp_path, made):
    folder = tmp_path / "imports_package"
    if made:
        (folder / "decks").mkdir(parents=True)
        (folder / "decks" / "arc.sp").write_text("* arc\n")

    with pytest.raises(ImportWalkError, match="holds no Python files"):
        private_uses(folder)
    with pytest.raises(ImportWalkError, match="holds no Python files"):
        circles(folder)
