"""The planted-bug patches of tests/faults: each says it is a deliberate test bug and applies to this tree."""
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULTS = os.path.join(ROOT, "tests", "faults")
CONFIG = os.path.join(ROOT, "signoff", "haktap.toml")


def patches():
    return sorted(f for f in os.listdir(FAULTS) if f.endswith(".patch"))


def head_and_files(text):
    """The lines before the first diff line, and the files the patch changes (its +++ b/ paths)."""
    lines = text.split("\n")
    first = next((k for k, l in enumerate(lines) if l.startswith(("diff ", "--- "))), None)
    if first is None:
        raise ValueError("no diff in the patch")
    files = [m.group(1) for l in lines if (m := re.match(r"\+\+\+ b/(\S+)", l))]
    return lines[:first], files


class Patches(unittest.TestCase):
    def test_some_patches(self):
        self.assertTrue(os.path.isdir(FAULTS), "tests/faults is missing")
        self.assertGreaterEqual(len(patches()), 3)

    def test_patch_tool(self):
        self.assertIsNotNone(shutil.which("patch"), "the patch tool is missing")

    def test_heads(self):
        for name in patches():
            with self.subTest(patch=name):
                with open(os.path.join(FAULTS, name)) as f:
                    head, files = head_and_files(f.read())
                self.assertTrue(head, "no lines before the diff")
                self.assertRegex(" ".join(head), r"(?i)deliberate test bug")
                self.assertRegex(" ".join(head), r"(?i)\bcopy\b")
                self.assertTrue(files, "the patch changes no file")

    def test_apply_to_a_copy(self):
        """patch -p1 --dry-run on a temporary copy of the files each patch changes, with no fuzz."""
        for name in patches():
            with self.subTest(patch=name):
                path = os.path.join(FAULTS, name)
                with open(path) as f:
                    _, files = head_and_files(f.read())
                with tempfile.TemporaryDirectory() as tmp:
                    for rel in files:
                        self.assertTrue(os.path.isfile(os.path.join(ROOT, rel)), f"{rel} is missing")
                        os.makedirs(os.path.dirname(os.path.join(tmp, rel)), exist_ok=True)
                        shutil.copy(os.path.join(ROOT, rel), os.path.join(tmp, rel))
                    p = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "--fuzz=0", "-i", path],
                                       cwd=tmp, capture_output=True, text=True)
                    self.assertEqual(p.returncode, 0, p.stdout + p.stderr)
                    self.assertNotRegex(p.stdout, r"(?i)fuzz|offset|reversed|already applied", p.stdout)

    def test_garbled_patch_fails(self):
        """A hunk whose context is not in the file must not apply: the check above can fail."""
        with tempfile.TemporaryDirectory() as tmp:
            os.makedirs(os.path.join(tmp, "circuit"))
            with open(os.path.join(tmp, "circuit", "x.sp"), "w") as f:
                f.write("a\nb\nc\n")
            bad = os.path.join(tmp, "bad.patch")
            with open(bad, "w") as f:
                f.write("--- a/circuit/x.sp\n+++ b/circuit/x.sp\n@@ -1,3 +1,3 @@\n a\n-q\n+r\n c\n")
            p = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "--fuzz=0", "-i", bad],
                               cwd=tmp, capture_output=True, text=True)
            self.assertNotEqual(p.returncode, 0)

    def test_faults_name_their_patches(self):
        """Every [[fault]] with a patch names one of tests/faults that exists."""
        with open(CONFIG, "rb") as f:
            config = tomllib.load(f)
        named = [e["patch"] for e in config.get("fault", []) if "patch" in e]
        for rel in named:
            with self.subTest(patch=rel):
                self.assertTrue(rel.startswith("tests/faults/"), rel)
                self.assertTrue(os.path.isfile(os.path.join(ROOT, rel)), f"{rel} is missing")


if __name__ == "__main__":
    unittest.main()
