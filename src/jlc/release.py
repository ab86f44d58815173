"""`make release VERSION=x.y.z`: set the package version, commit and tag vX.Y.Z -- refused
while the unmet list holds a row (a figure that misses its target or a deliverable not built:
it names them), or the tree is not clean."""
import re
import subprocess
from pathlib import Path

from . import JlcError, deliverables, paths, targets

VERSION = re.compile(r"^\d+\.\d+\.\d+$")


def git(root: Path, *args: str) -> str:
    p = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if p.returncode != 0:
        raise JlcError("release", f"git {' '.join(args)}: {p.stderr.strip() or p.stdout.strip()}")
    return p.stdout


def refusals(version: str, root: Path, rows: list, unbuilt: list) -> list[str]:
    """Why a release of `version` cannot be cut now (empty: it can)."""
    why = []
    if not VERSION.match(version):
        why.append(f"version {version!r} is not MAJOR.MINOR.PATCH")
    if rows:
        why.append(f"{len(rows)} unmet figure(s) (reports/unmet.md):\n" + "\n".join(f.row() for f in rows))
    if unbuilt:
        why.append(f"{len(unbuilt)} deliverable(s) not built (reports/unmet.md):\n" +
                   "\n".join(u.row() for u in unbuilt))
    if git(root, "status", "--porcelain", "--untracked-files=no").strip():
        why.append("the work tree has uncommitted changes")
    if git(root, "tag", "--list", f"v{version}").strip():
        why.append(f"tag v{version} exists already")
    return why


def release(version: str, root: Path = paths.ROOT, rows: list | None = None, unbuilt: list | None = None,
            log=print) -> str:
    rows = targets.unmet() if rows is None else rows
    unbuilt = deliverables.unbuilt() if unbuilt is None else unbuilt
    why = refusals(version, root, rows, unbuilt)
    if why:
        raise JlcError("release", "refused:\n- " + "\n- ".join(why))
    pyproject = root / "pyproject.toml"
    text = pyproject.read_text()
    new = re.sub(r'(?m)^version = "[^"]*"$', f'version = "{version}"', text, count=1)
    if new != text:
        pyproject.write_text(new)
        git(root, "commit", "-q", "-m", f"Release {version}", "--", "pyproject.toml")
    git(root, "tag", "-a", f"v{version}", "-m", f"jlc_sg13g2 {version}")
    log(f"tagged v{version}")
    return f"v{version}"
