# =============================================================================
# files.py  build outputs written whole or not at all
# =============================================================================

import shutil
import tempfile
from contextlib import contextmanager
from pathlib import Path


# ---------------------------------------------------------------- staging


@contextmanager
def staged(folder):
    """A scratch folder whose files replace those in folder only if the block ends cleanly."""
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=f".{folder.name}-", dir=folder.parent))
    try:
        yield scratch
        folder.mkdir(exist_ok=True)
        for item in sorted(scratch.iterdir()):
            target = folder / item.name
            if target.is_dir() and not target.is_symlink():
                shutil.rmtree(target)
            item.replace(target)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
