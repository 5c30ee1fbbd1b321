"""The release: a versioned tarball of lib/ and every cell's LEF, Verilog, schematic and datasheet, with a
checksum file, refused while the list of figures not yet met (msr/unmet.py) holds a row.

    python -m msr.release [--out DIR]     # make release: build/release/msr-<version>.tar.gz and its .sha256

The tarball holds msr-<version>/SHA256SUMS (one `sha256  path` line per file, as sha256sum writes it);
the same lines stand beside it in msr-<version>.sha256. Nothing is written unless every file is there.
"""
import argparse
import hashlib
import io
import os
import sys
import tarfile
from pathlib import Path

from msr import __version__, unmet
from msr.common import BUILD, ROOT, BuildError, cell_names, write_atomic

OUT = BUILD / "release"
VIEWS = ("{c}.lef", "{c}.v", "{c}.spice", "datasheet.md")


def files(root=ROOT):
    """[(path in the tarball, file)] in a fixed order; a missing view is a one-line error."""
    libs = sorted((root / "lib").glob("*.lib"))
    if not libs:
        raise BuildError(root / "lib", "no Liberty file: run make liberty")
    out = [(f"lib/{p.name}", p) for p in libs]
    for c in cell_names():
        for v in VIEWS:
            p = root / "cells" / c / v.format(c=c)
            if not p.exists():
                raise BuildError(p, "missing: every cell's LEF, Verilog, schematic and datasheet go into the release")
            out.append((f"cells/{c}/{p.name}", p))
    return out


def build(out=OUT, rows=None, root=ROOT):
    """Write the tarball and its checksum file; returns both paths. Refused (BuildError) while
    `rows` (default: msr.unmet.ROWS) is not empty."""
    rows = unmet.ROWS if rows is None else rows
    if rows:
        raise BuildError(ROOT / "msr" / "unmet.py", f"{len(rows)} figures not yet met: no release")
    name = f"msr-{__version__}"
    items = files(root)
    sums = "".join(f"{hashlib.sha256(p.read_bytes()).hexdigest()}  {arc}\n" for arc, p in items)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    tar, sha = out / f"{name}.tar.gz", out / f"{name}.sha256"
    tmp = out / f"{name}.tar.gz.{os.getpid()}.tmp"
    with tarfile.open(tmp, "w:gz") as tf:
        for arc, p in items:
            tf.add(p, f"{name}/{arc}", recursive=False)
        info = tarfile.TarInfo(f"{name}/SHA256SUMS")
        info.size = len(sums.encode())
        tf.addfile(info, io.BytesIO(sums.encode()))
    tmp.replace(tar)
    write_atomic(sha, sums)
    return tar, sha


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=OUT)
    a = ap.parse_args(argv)
    try:
        tar, sha = build(a.out)
    except BuildError as e:
        if unmet.ROWS:
            print(unmet.summary(), file=sys.stderr)
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    print(f"wrote {tar} and {sha}")


if __name__ == "__main__":
    main()
