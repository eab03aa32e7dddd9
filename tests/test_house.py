"""The generator's packages import only the flow stages before their own."""
import ast
import os
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parents[1] / "src" / "uctox"
STAGES = ("cell", "draw", "timing", "views", "block")
SHARED = ("", "paths")   # the package's own __init__ and the root modules every stage may use
COMMAND_LINE = "__main__"
FUNCTIONS = (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)


def shown(name):
    return f"uctox.{name}" if name else "uctox"


def modules(root):
    """Dotted name below the package (a package by its __init__) -> file."""
    found = {}
    for path in sorted(root.rglob("*.py")):
        parts = list(path.relative_to(root).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join(parts)] = path
    return found


def rank(name):
    """Place of a module in the flow: shared modules first, the command line last."""
    if name in SHARED:
        return -1
    if name == COMMAND_LINE:
        return len(STAGES)
    stage = name.split(".")[0]
    return STAGES.index(stage) if stage in STAGES else None


def imports(tree):
    """Every import statement of a module, with whether it sits in a function or method."""
    found = []
    stack = [(tree, False)]
    while stack:
        node, inside = stack.pop()
        nested = inside or isinstance(node, FUNCTIONS)
        for child in ast.iter_child_nodes(node):
            if isinstance(child, (ast.Import, ast.ImportFrom)):
                found.append((child, nested))
            stack.append((child, nested))
    return sorted(found, key=lambda entry: entry[0].lineno)


def targets(node, name, is_package, known):
    """Modules of the tree that one import statement names; None for a name outside it."""
    if isinstance(node, ast.Import):
        found = []
        for alias in node.names:
            parts = alias.name.split(".")
            if parts[0] != "uctox":
                continue
            parts = parts[1:]
            while parts and ".".join(parts) not in known:
                parts.pop()
            found.append(".".join(parts))
        return found
    if node.level == 0:
        if node.module != "uctox" and not node.module.startswith("uctox."):
            return []
        base = node.module.split(".")[1:]
    else:
        package = name.split(".") if name else []
        if not is_package:
            package = package[:-1]
        if node.level - 1 > len(package):
            return [None]
        base = package[:len(package) - (node.level - 1)] + (node.module.split(".") if node.module else [])
    found = []
    for alias in node.names:
        below = ".".join(base + [alias.name])
        if below in known:
            found.append(below)
        else:
            found.append(".".join(base) if ".".join(base) in known else None)
    return found


def circles(graph):
    """One path around each import circle that a depth-first walk meets."""
    found, state, path = [], {}, []

    def visit(name):
        state[name] = "open"
        path.append(name)
        for target in sorted(graph.get(name, ())):
            if state.get(target) == "open":
                found.append(path[path.index(target):] + [target])
            elif target not in state:
                visit(target)
        path.pop()
        state[name] = "done"

    for name in sorted(graph):
        if name not in state:
            visit(name)
    return found


def problems(root):
    """Every import of the tree at root that breaks the house rules, one line each."""
    known = modules(root)
    if not known:
        return [f"{root}: no Python module found"]
    found, graph = [], {}

    for name, path in known.items():
        where = path.relative_to(root)
        try:
            tree = ast.parse(path.read_bytes(), filename=str(path))
        except (OSError, SyntaxError, ValueError) as error:
            found.append(f"{where}: cannot be read as Python ({error})")
            continue
        if rank(name) is None:
            found.append(f"{where}: {shown(name)} belongs to no flow stage")
        graph.setdefault(name, set())

        for node, inside in imports(tree):
            statement = f"{where}:{node.lineno}: {ast.unparse(node)}"
            if inside:
                found.append(f"{statement} sits inside a function")
            for target in targets(node, name, path.name == "__init__.py", known):
                if target is None:
                    found.append(f"{statement} names no module of the tree")
                    continue
                graph[name].add(target)
                if target == COMMAND_LINE and name != COMMAND_LINE:
                    found.append(f"{statement} imports the command line")
                elif None not in (rank(name), rank(target)) and rank(target) > rank(name):
                    found.append(f"{statement} imports {shown(target)}, a later stage than {shown(name)}")

    for circle in circles(graph):
        found.append("import circle: " + " -> ".join(shown(name) for name in circle))
    return found


def test_generator_imports_follow_the_flow():
    found = problems(SOURCE)
    assert not found, "\n".join(found)


def test_every_stage_is_a_package():
    assert [stage for stage in STAGES if not (SOURCE / stage / "__init__.py").is_file()] == []


# synthetic trees

GOOD = {
    "__init__.py": "",
    "paths.py": "from pathlib import Path\nROOT = Path('.')\n",
    "cell/__init__.py": "",
    "cell/spec.py": "from ..paths import ROOT\n",
    "cell/model.py": "from . import spec\nfrom ..paths import ROOT\n",
    "draw/__init__.py": "",
    "draw/layout.py": "import os\n\nfrom ..cell import model\nfrom uctox.cell.spec import ROOT\n",
    "__main__.py": "from .cell import model\nfrom .draw import layout\n",
}


def tree(tmp_path, **changes):
    """GOOD written under tmp_path, with files changed or added (a/b.py given as a__b)."""
    root = tmp_path / "uctox"
    files = dict(GOOD, **{name.replace("__", "/") + ".py": text for name, text in changes.items()})
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def test_a_tree_in_flow_order_passes(tmp_path):
    assert problems(tree(tmp_path)) == []


@pytest.mark.parametrize("text", ["from ..draw import layout\n", "from ..draw.layout import os\n",
                                  "import uctox.draw.layout\n", "from .. import __main__\n"],
                         ids=["relative", "relative name", "absolute", "command line"])
def test_a_backward_import_fails(tmp_path, text):
    found = problems(tree(tmp_path, cell__spec=text))
    assert any(line.startswith("cell/spec.py:1: ") and ("later stage" in line or "command line" in line)
               for line in found), found


@pytest.mark.parametrize("text", [
    "def draw():\n    from ..cell import spec\n    return spec\n",
    "class Layout:\n    def draw(self):\n        import json\n        return json\n",
    "async def draw():\n    import json\n",
], ids=["function", "method", "coroutine"])
def test_an_import_inside_a_function_fails(tmp_path, text):
    found = problems(tree(tmp_path, draw__place=text))
    assert any(line.startswith("draw/place.py:") and "inside a function" in line for line in found), found


def test_an_import_circle_within_a_stage_fails(tmp_path):
    found = problems(tree(tmp_path, cell__spec="from . import model\n"))
    assert found == ["import circle: uctox.cell.model -> uctox.cell.spec -> uctox.cell.model"]


def test_a_folder_outside_the_stages_fails(tmp_path):
    found = problems(tree(tmp_path, misc__helpers="from ..cell import spec\n"))
    assert any("belongs to no flow stage" in line for line in found), found


@pytest.mark.parametrize("text", ["def draw(:\n", "from ..cell import\n", "x = '\n"],
                         ids=["bad signature", "open import", "open string"])
def test_a_garbled_file_fails(tmp_path, text):
    found = problems(tree(tmp_path, draw__layout=text))
    assert any(line.startswith("draw/layout.py: cannot be read") for line in found), found


def test_undecodable_and_unreadable_files_fail(tmp_path):
    root = tree(tmp_path)
    (root / "draw" / "layout.py").write_bytes(b"\xff\xfe\x00 import os\n")
    os.symlink(tmp_path / "missing.py", root / "draw" / "wiring.py")
    found = problems(root)
    assert any(line.startswith("draw/layout.py: cannot be read") for line in found), found
    assert any(line.startswith("draw/wiring.py: cannot be read") for line in found), found


def test_an_empty_tree_fails(tmp_path):
    assert problems(tmp_path) != []
