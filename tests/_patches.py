"""Planted test bugs (not a test file itself): a patch under tests/patches/ applied by exact text to a
copy of a product file, never to the file itself; the product has no switch for it."""
import importlib.util
import sys
from pathlib import Path


def apply_patch(text: str, patch: Path) -> str:
    """The unified diff `patch` applied to text by exact text: each hunk's old lines (context and
    '-') must occur exactly once. Fails loudly otherwise."""
    lines = patch.read_text().splitlines()
    assert lines[0].startswith("# deliberate test bug:"), f"{patch}: first line must say it is a deliberate test bug"
    hunks, cur = [], None
    for ln in lines[next(i for i, x in enumerate(lines) if x.startswith("+++ ")) + 1:]:
        if ln.startswith("@@"):
            cur = ([], [])
            hunks.append(cur)
        elif cur is not None and ln[:1] in (" ", "-", "+"):
            if ln[0] in " -":
                cur[0].append(ln[1:])
            if ln[0] in " +":
                cur[1].append(ln[1:])
    assert hunks, f"{patch}: no hunk"
    for old, new in hunks:
        o, n = "\n".join(old) + "\n", "\n".join(new) + "\n"
        k = text.count(o)
        assert k == 1, f"{patch} does not apply: its old text occurs {k} times, not once:\n{o}"
        text = text.replace(o, n)
    return text


def patched_module(module_path, patch: Path, tmp_path: Path):
    """A copy of the module at module_path with `patch` applied, written under tmp_path and imported."""
    dst = Path(tmp_path) / Path(module_path).name
    dst.write_text(apply_patch(Path(module_path).read_text(), patch))
    return load_copy(dst, f"patched_{dst.stem}")


def load_copy(path, name: str):
    """Import the Python file at path as module `name` (a copy beside the product, never in its place)."""
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod    # dataclasses look their module up there
    try:
        spec.loader.exec_module(mod)
    finally:
        del sys.modules[name]
    return mod
