import os
import shutil
import subprocess
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def named_files(config):
    """Every file that a configuration's cells name: each cell's schematic and its layout."""
    settings = tomllib.loads((ROOT / config).read_text())
    library = settings["library"]
    files = [library["schematic"].replace("{cell}", cell) for cell in library["cells"]]
    files += [cell["layout"] for cell in settings.get("cell", []) if cell.get("layout")]
    return files


class FreshClone(unittest.TestCase):
    def test_make_builds_what_the_channel_reads(self):
        # a dry run of the default target in a copy of the tracked files, where nothing is built yet
        tracked = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
        with tempfile.TemporaryDirectory() as folder:
            for name in filter(None, tracked.stdout.split("\0")):
                target = Path(folder) / name
                target.parent.mkdir(parents=True, exist_ok=True)
                shutil.copy2(ROOT / name, target)
            done = subprocess.run(["make", "-n", "--trace"], cwd=folder, capture_output=True, text=True,
                                  env=dict(os.environ, MAKEFLAGS=""))
            self.assertEqual(done.returncode, 0, done.stderr)
            made = done.stdout + done.stderr
            for name in named_files("signoff/alpine_gauge.toml"):
                with self.subTest(name):
                    self.assertIn(f"target '{name}'", made)

    def test_the_configuration_names_files(self):
        names = named_files("signoff/alpine_gauge.toml")
        self.assertIn("build/layout/gain_core.gds", names)
        self.assertIn("build/netlist/bias.spice", names)


if __name__ == "__main__":
    unittest.main()
