# Standalone decks run as one ngspice process

import shutil
import subprocess
import time

from egcapwatch import kit, session


def run(config, text, folder, label):
    """Run a deck with the configuration's start-up file and a pdk link; return its output.

    The deck reaches the kit as pdk/..., so the same text runs under any PDK_ROOT.
    Returns (stdout, stderr, seconds) and fails unless ngspice exits with 0.
    """
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = session.prepare(folder, config.startup_text)
    (folder / "pdk").symlink_to(kit.pdk_root())
    (folder / "deck.sp").write_text(text)
    print(f"{config.name}: running {label} in {folder}", flush=True)
    started = time.time()
    result = subprocess.run(session.launcher() + ["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=900,
                            stdin=subprocess.DEVNULL)
    seconds = time.time() - started
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    print(f"{config.name}: {label} took {seconds:.1f} s", flush=True)
    assert result.returncode == 0, (f"ngspice exited with {result.returncode}:\n"
                                    + result.stdout[-2000:] + result.stderr[-2000:])
    return result.stdout, result.stderr, seconds
