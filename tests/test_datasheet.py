"""Tests of tools/datasheet.py on the made-up run of tests/cases/datasheet, and of the wire-load document that
tools/wireload.py writes for it from tests/cases/wireload. No test draws: the plotting package is installed by
`make datasheet` alone, and the text and every plot's data are made and checked before anything is drawn."""
import importlib.util
import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "tools", "datasheet.py")
WIRELOAD = os.path.join(ROOT, "tools", "wireload.py")
CASE = os.path.join(HERE, "cases", "datasheet")
WCASE = os.path.join(HERE, "cases", "wireload")

_spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
ds = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ds)


def write_wireload_doc(out, *extra):
    args = [sys.executable, WIRELOAD, os.path.join(WCASE, "nominal"), os.path.join(WCASE, "wire"),
            "--limits", os.path.join(WCASE, "limits.toml"), "--pending", os.path.join(WCASE, "pending"),
            "--doc", out, *extra]
    return subprocess.run(args, capture_output=True, text=True)


class Case(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.tmp)
        self.case = os.path.join(self.tmp, "case")
        shutil.copytree(CASE, self.case)
        self.run_dir = os.path.join(self.case, "signoff", "haktap")
        self.wire = os.path.join(self.tmp, "wireload.md")
        p = write_wireload_doc(self.wire, "--commit", "1234567")
        self.assertEqual(p.returncode, 0, p.stdout + p.stderr)

    def path(self, rel):
        return os.path.join(self.case, rel)

    def spec(self, rel):
        return os.path.join(self.run_dir, "spec", rel)

    def build(self):
        return ds.build(self.run_dir, self.path("signoff/run.txt"), self.path("project_readme.md"),
                        self.path("limits.toml"), self.path("pending"), self.wire)

    def text(self):
        return self.build()[0]

    def edit(self, path, old, new):
        with open(path) as f:
            text = f.read()
        self.assertIn(old, text)
        with open(path, "w") as f:
            f.write(text.replace(old, new))

    def assertFails(self, *words):
        with self.assertRaises(ds.Fail) as cm:
            self.build()
        for w in words:
            self.assertIn(w, str(cm.exception))


class Text(Case):
    def test_header_names_the_run(self):
        text = self.text()
        self.assertTrue(text.startswith("# Haktap datasheet\n\nGenerated file: made by `make datasheet`"), text[:200])
        self.assertIn("the signoff run of commit abc1234 on 2026-12-01 10:00 UTC, 2 cores", text)
        self.assertIn("verdict OPEN", text)

    def test_rows_with_margins_and_runs(self):
        text = self.text()
        self.assertIn("| band_low | tt temp=0 | at most 198 ps | 110 ps | +88 ps | +44.4 % | met | schematic | "
                      "line, spec/line/tt_temp_0 |", text)
        self.assertIn("| band_high | tt temp=0 | at least 328 ps | 300 ps | -28 ps | -8.5 % | missed, pending | "
                      "schematic | line, spec/line/tt_temp_0 |", text)
        self.assertIn("| logic_bench | tt | at most 0 | 0 | +0 |  | met | configured | logic, spec/logic/tt |", text)
        self.assertIn("| random_jitter | tt | at most 0.3 ps | 0.19 ps | +0.11 ps | +36.7 % | met |", text)

    def test_readme_tables_by_heading(self):
        text = self.text()
        self.assertIn("| haktap_core | ckin p0..p15 vdd vss | made up |", text)
        self.assertIn("| awake | out | !(stby & asleep) \\| !rst_n |", text)
        self.assertIn("| 4 | LOSS_N | [7:0] | 4 | made up |", text)
        self.assertIn("A made-up paragraph after the sequence.", text)

    def test_sequence_times(self):
        text = self.text()
        self.assertIn("| one band of the search (VCRST, SETTLE, DECIDE) | 13 | 130 ns | 86.7 ns |", text)
        self.assertIn("| cold lock in band 7 | 2 + 13 x 8 + 16 | 1.22 us | 813 ns |", text)
        self.assertIn("| loss of lock (LOSS_N) | 4 | 40 ns | 26.7 ns |", text)
        self.assertIn("| ff 105 C | 0.8 us (band 3) | 0.45 us (band 1) | 0.8 us |", text)
        self.assertIn("| ff 105 C | 12.775 ns | 8.8167 ns | 12.775 ns |", text)
        self.assertIn("| tt 0 C | 1.5 ns | 0.01 % |", text)

    def test_noise_table(self):
        text = self.text()
        self.assertIn("![Phase noise by source](noise.png)", text)
        self.assertIn("| tt | line | 0.15 | 62.3 |", text)
        self.assertIn("0.19 ps at tt", text)

    def test_wireload_runtime_pending(self):
        text = self.text()
        self.assertIn("from runs of the tree at commit 1234567", text)
        self.assertIn("Nominal run, 0.15 fF a net: ", text)
        self.assertIn("| band_low | ss temp=105 | at most 198 ps | 182 ps | +16 ps (+8.1 %) |", text)
        self.assertIn("| loop | 1 | 8.0 | 8.0 |", text)
        self.assertIn("| all | 6 | 16.1 | |", text)
        self.assertIn("- `haktap:spec:band_high`: open: 300 ps against at least 328 (made up)", text)

    def test_every_figure_names_its_run_and_view(self):
        text = self.text()
        for fig in ("wake.png", "tuning.png", "lock.png", "noise.png"):
            at = text.index(f"]({fig})")
            caption = text[at:text.index("\n\n", text.index("Figure:", at))]
            self.assertIn("the signoff run of commit abc1234", caption, fig)
            self.assertTrue("schematic" in caption or "model" in caption, fig)

    def test_plot_data(self):
        plots = self.build()[1]
        self.assertEqual(sorted(plots), ["lock.png", "noise.png", "tuning.png", "wake.png"])
        tuning = plots["tuning.png"]
        self.assertEqual([p["label"] for p in tuning], ["tt 0 C", "ff 105 C"])
        self.assertEqual(sorted(tuning[0]["bands"]), list(range(8)))
        self.assertEqual(tuning[0]["guards"]["vc_top_v"], 0.42)
        lock = plots["lock.png"]
        self.assertEqual(lock["folder"], "spec/loop/tt_fin_4800000000.0")
        self.assertEqual(len(lock["transistors"][0]), 30)
        for w in plots["wake.png"]["traces"]:
            self.assertAlmostEqual(w["t"][0], 0.9, places=3)
        self.assertEqual(plots["noise.png"][0]["curves"]["total"][0], -117.945)

    def test_same_text_twice(self):
        self.assertEqual(self.text(), self.text())


class Margins(unittest.TestCase):
    def test_max_row_both_orders(self):
        m, pct = ds.margin({"max": 198}, 110)
        self.assertAlmostEqual(m, 88)
        self.assertAlmostEqual(pct, 44.444, places=3)
        m, pct = ds.margin({"max": 198}, 210)
        self.assertAlmostEqual(m, -12)
        self.assertAlmostEqual(pct, -6.061, places=3)

    def test_min_row_both_orders(self):
        m, pct = ds.margin({"min": 328}, 400)
        self.assertAlmostEqual(m, 72)
        self.assertAlmostEqual(pct, 21.951, places=3)
        m, pct = ds.margin({"min": 328}, 300)
        self.assertAlmostEqual(m, -28)
        self.assertAlmostEqual(pct, -8.537, places=3)

    def test_zero_limit_has_no_share(self):
        self.assertEqual(ds.margin({"max": 0}, 0), (0, None))


class Missing(Case):
    def test_missing_run_files(self):
        for rel in ("spec/values.csv", "report.json", "spec/model/tt_temp_0/tables/line.csv",
                    "spec/model/ff_temp_105/tables/blocks.csv", "spec/model/tt_temp_0/command.log",
                    "spec/loop/tt_fin_4800000000.0/lock_transient.csv",
                    "spec/loop/tt_fin_4800000000.0/model_step.csv", "spec/loop/tt_fin_4800000000.0/command.log",
                    "spec/model/ff_temp_105/wake_4.8.csv", "spec/model/ff_temp_105/wake_3.2.log",
                    "spec/noise/tt/phase_noise.csv", "spec/noise/tt/contributors.csv", "spec/noise/tt/command.log"):
            with self.subTest(rel=rel):
                path = os.path.join(self.run_dir, rel)
                os.rename(path, path + ".away")
                self.assertFails(os.path.basename(rel), "missing")
                os.rename(path + ".away", path)

    def test_missing_run_folder_of_a_row(self):
        shutil.rmtree(self.spec("line/tt_temp_0"))
        self.assertFails("band_low tt temp=0", "spec/line/tt_temp_0")

    def test_missing_record_readme_pending_wireload(self):
        for rel, word in (("signoff/run.txt", "run record"), ("project_readme.md", "README"),
                          ("pending", "pending list"), ("limits.toml", "limits")):
            with self.subTest(rel=rel):
                os.rename(self.path(rel), self.path(rel) + ".away")
                self.assertFails(word, "missing")
                os.rename(self.path(rel) + ".away", self.path(rel))
        os.remove(self.wire)
        self.assertFails("wire-load table", "missing", "`make wireload` writes it")

    def test_readme_without_a_section_or_table(self):
        self.edit(self.path("project_readme.md"), "## Blocks and ports", "## Blocks")
        self.assertFails("no section 'Blocks and ports'")
        self.edit(self.path("project_readme.md"), "## Blocks", "## Blocks and ports")
        self.edit(self.path("project_readme.md"), "| addr | name |", "| address | name |")
        self.assertFails("no table whose first column is 'addr'")

    def test_readme_sequence_without_a_count(self):
        self.edit(self.path("project_readme.md"), "| DECIDE | 3 |", "| DECIDE | three |")
        self.assertFails("no step DECIDE")

    def test_model_log_without_a_figure(self):
        self.edit(self.spec("model/ff_temp_105/command.log"), "wake_settle_4.8g_ns = 8.8167\n", "")
        self.assertFails("wake_settle_4.8g_ns")

    def test_wake_trace_not_after_wake(self):
        self.edit(self.spec("model/ff_temp_105/command.log"), "wake_settle_4.8g_ns = 8.8167", "wake_settle_4.8g_ns = 2")
        self.assertFails("wake_4.8.csv", "not just after wake")

    def test_cli_fails_and_writes_nothing(self):
        os.remove(self.spec("values.csv"))
        out = os.path.join(self.tmp, "out")
        p = subprocess.run([sys.executable, SCRIPT, self.run_dir, "--out", out,
                            "--readme", self.path("project_readme.md"), "--limits", self.path("limits.toml"), "--pending", self.path("pending"),
                            "--wireload", self.wire], capture_output=True, text=True)
        self.assertEqual(p.returncode, 1, p.stdout + p.stderr)
        self.assertIn("datasheet: values", p.stderr)
        self.assertFalse(os.path.exists(out))

    def test_cli_no_run_folder(self):
        p = subprocess.run([sys.executable, SCRIPT, os.path.join(self.tmp, "nothing")], capture_output=True, text=True)
        self.assertEqual(p.returncode, 1)
        self.assertIn("no run folder", p.stderr)


class Garbled(Case):
    def test_garbled_values(self):
        good = "band_low,tt temp=0,110.0,ps,schematic\n"
        for bad, words in (("band_low,tt temp=0,11x.0,ps,schematic\n", ("not a number",)),
                           ("band_low,tt temp=0,nan,ps,schematic\n", ("not a finite number",)),
                           ("band_low,tt temp=0,110.0,ps\n", ("4 fields",)),
                           ("band_low,tt temp=0,110.0,ps,schematic,x\n", ("6 fields",)),
                           ("band_lo,tt temp=0,110.0,ps,schematic\n", ("band_lo is not a row",)),
                           ("band_low,tt temp=0,110.0,ns,schematic\n", ("'ns'",)),
                           (good + good, ("listed twice",))):
            with self.subTest(bad=bad):
                self.edit(self.spec("values.csv"), good, bad)
                self.assertFails("values", *words)
                self.edit(self.spec("values.csv"), bad, good)

    def test_values_header(self):
        self.edit(self.spec("values.csv"), "row,where,value,unit,netlist", "row,where,figure,unit,netlist")
        self.assertFails("the header")

    def test_report_disagrees_with_figures(self):
        path = os.path.join(self.run_dir, "report.json")
        with open(path) as f:
            rep = json.load(f)
        rep["checks"]["spec"]["items"][0]["status"] = "fail"
        with open(path, "w") as f:
            json.dump(rep, f)
        self.assertFails("band_low", "the report says fail")

    def test_report_not_json(self):
        with open(os.path.join(self.run_dir, "report.json"), "w") as f:
            f.write("{\n")
        self.assertFails("not JSON")

    def test_garbled_record(self):
        for old, new, words in (("commit = abc1234", "commit = ", ("lacks commit",)),
                                ("nproc = 2", "nproc = two", ("not a count",)),
                                ("date = 2026-12-01 10:00 UTC", "date 2026-12-01", ("not `name = value`",)),
                                ("commit = abc1234", "commit = unknown", ("not a git describe",))):
            with self.subTest(new=new):
                self.edit(self.path("signoff/run.txt"), old, new)
                self.assertFails("run record", *words)
                self.edit(self.path("signoff/run.txt"), new, old)

    def test_garbled_tables(self):
        self.edit(self.spec("model/tt_temp_0/tables/line.csv"), "7,0.420,", "7,0.4x0,")
        self.assertFails("line.csv", "not a number")

    def test_line_table_without_a_band(self):
        path = self.spec("model/tt_temp_0/tables/line.csv")
        with open(path) as f:
            lines = [ln for ln in f if not ln.startswith("5,")]
        with open(path, "w") as f:
            f.writelines(lines)
        self.assertFails("line.csv", "not all eight")

    def test_lock_traces_from_the_release(self):
        lock = self.build()[1]["lock.png"]
        self.assertAlmostEqual(lock["transistors"][0][0], 0.5 - 0.7, places=4)
        self.assertAlmostEqual(lock["model"][0][0], 0.70000 - 0.9, places=4)
        self.edit(self.spec("loop/tt_fin_4800000000.0/command.log"), "t_release_core_ns = 0.7",
                  "t_release_core_ns = 3.0")
        lock = self.build()[1]["lock.png"]
        self.assertAlmostEqual(lock["transistors"][0][0], 2.1667 - 3.0, places=3)   # from 2.5 cycles before

    def test_lock_release_outside_or_missing(self):
        log = self.spec("loop/tt_fin_4800000000.0/command.log")
        self.edit(log, "t_release_model_ns = 0.9", "t_release_model_ns = 0.1")
        self.assertFails("model step trace", "outside the trace")
        self.edit(log, "t_release_model_ns = 0.1\n", "")
        self.assertFails("t_release_model_ns")

    def test_trace_time_must_rise(self):
        path = self.spec("loop/tt_fin_4800000000.0/model_step.csv")
        self.edit(path, "1,1.11667,", "1,0.60000,")
        self.assertFails("model_step.csv", "does not rise")

    def test_wireload_doc_with_failures(self):
        self.edit(self.wire, "; 0 failures", "; 2 failures")
        self.assertFails("0 failures")

    def test_wireload_doc_without_its_runs(self):
        self.edit(self.wire, "Wire run, 0.3 fF a net: ", "Another run: ")
        self.assertFails("does not name its run")


class Noise(Case):
    def drop_noise(self):
        self.edit(self.spec("values.csv"), "random_jitter,tt,0.19,ps,schematic\n", "")
        shutil.rmtree(self.spec("noise"))

    def test_noise_pending(self):
        self.drop_noise()
        text, plots = self.build()
        self.assertNotIn("noise.png", plots)
        self.assertIn("No noise run in this run: `noise-bench` on the pending list, not built yet: bench `noise` "
                      "(made up)", text)
        self.assertIn("| random_jitter |  | at most 0.3 ps | not measured (stretch row) |", text)

    def test_noise_missing_and_not_pending(self):
        self.drop_noise()
        self.edit(self.path("pending"), "noise-bench ", "other-bench ")
        self.assertFails("no random_jitter figure", "noise-bench")

    def test_noise_folder_without_a_figure(self):
        self.edit(self.spec("values.csv"), "random_jitter,tt,0.19,ps,schematic\n", "")
        self.assertFails("noise folder but values.csv no random_jitter figure")

    def test_groups_differ(self):
        self.edit(self.spec("noise/tt/contributors.csv"), "phbuf,", "div2,")
        self.assertFails("groups")

    def test_shares_do_not_add_up(self):
        self.edit(self.spec("noise/tt/contributors.csv"), "phbuf,0.06,10.0", "phbuf,0.06,20.0")
        self.assertFails("add up to 110 %")

    def test_printed_figure_differs(self):
        self.edit(self.spec("noise/tt/command.log"), "rj_rms_ps = 0.19", "rj_rms_ps = 0.25")
        self.assertFails("rj_rms_ps 0.25 in its log, 0.19 in values.csv")

    def test_phase_noise_header(self):
        self.edit(self.spec("noise/tt/phase_noise.csv"), "f_hz,total,", "f_hz,sum,")
        self.assertFails("phase_noise.csv", "header")


class WireloadDoc(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.tmp)
        self.doc = os.path.join(self.tmp, "doc", "wireload.md")

    def test_doc_names_command_commit_and_runs(self):
        p = write_wireload_doc(self.doc, "--commit", "89abcde")
        self.assertEqual(p.returncode, 0, p.stdout)
        with open(self.doc) as f:
            lines = f.read().splitlines()
        self.assertEqual(lines[0], "# Wire-load margins")
        self.assertTrue(lines[2].startswith("Generated file: made by `make wireload` (tools/wireload.py --doc) from runs "
                                            "of the tree at commit 89abcde"), lines[2])
        self.assertTrue(lines[3].startswith(f"Nominal run, 0.15 fF a net: {os.path.join(WCASE, 'nominal')}, "
                                            "verdict OPEN, report.json of "), lines[3])
        self.assertTrue(lines[4].startswith(f"Wire run, 0.3 fF a net: {os.path.join(WCASE, 'wire')}, verdict "),
                        lines[4])
        self.assertIn("| band_low | ss temp=105 | at most 198 ps | 182 ps | +16 ps (+8.1 %) | 190 ps | "
                      "+8 ps (+4.0 %) | +8 ps (-4.0 pt) |", lines)
        self.assertEqual(lines[-1], "wireload: 3 rows, 4 points compared; 0 failures")

    def test_no_doc_when_the_comparison_fails(self):
        runs = os.path.join(self.tmp, "runs")
        shutil.copytree(WCASE, runs)
        values = os.path.join(runs, "wire", "spec", "values.csv")
        with open(values) as f:
            text = f.read()
        with open(values, "w") as f:
            f.write(text.replace("190.0", "19x.0"))
        args = [sys.executable, WIRELOAD, os.path.join(runs, "nominal"), os.path.join(runs, "wire"),
                "--limits", os.path.join(runs, "limits.toml"), "--pending", os.path.join(runs, "pending"),
                "--doc", self.doc, "--commit", "89abcde"]
        p = subprocess.run(args, capture_output=True, text=True)
        self.assertEqual(p.returncode, 1, p.stdout)
        self.assertIn("not written: the comparison has failures", p.stdout)
        self.assertFalse(os.path.exists(self.doc))

    def test_doc_needs_a_commit(self):
        p = write_wireload_doc(self.doc)
        self.assertEqual(p.returncode, 2)
        self.assertIn("--doc needs --commit", p.stderr)


class ProjectReadme(unittest.TestCase):
    def test_the_readme_has_every_table_the_datasheet_takes(self):
        parts = ds.readme_parts(os.path.join(ROOT, "README.md"))
        cyc, reg = ds.seq_cycles(parts, "README.md")
        self.assertEqual(parts["blocks"][1][0][0], "haktap_core")
        self.assertEqual(cyc["VCRST"] + cyc["SETTLE"] + cyc["DECIDE"], 13)
        self.assertEqual(reg["LOSS_N"], 4)


if __name__ == "__main__":
    unittest.main()
