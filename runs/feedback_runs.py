# Feedback-ratio share of the offset

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HERE = ROOT / "build/work/fb"
POST = ["python3", "-m", "espalto.post", "chop", "--file", "chop.txt",
        "--fchop", "200e3", "--t-on", "80e-6", "--periods", "4"]
FEEDBACK = [f"XRI{n}" for n in (1, 2)] + [f"XRF{n}" for n in range(1, 17)]
OTHERS = ["xcore.xcmfb.xrs1", "xcore.xcmfb.xrs2", "xcore.xcmfb.xrr1", "xcore.xcmfb.xrr2",
          "xcore.xrrl.xrgm3_p.x0", "xcore.xrrl.xrgm3_n.x0"]

# A mult of 1e12 scales the kit's head and body mismatch terms by 1e-6 and leaves
# every AGAUSS call in place, so the random stream of the other devices is unchanged.
NO_MISMATCH_MULT = "1e12"


def signoff_folder(corner, sample):
    return HERE / f"with_{corner}" / "spec" / "chop" / f"{corner}_sample_{sample}"


def strip_feedback_mismatch(text):
    lines = text.splitlines(keepends=True)
    inside = False
    changed = 0
    for index, line in enumerate(lines):
        if line.lower().startswith(".subckt espalto_feedback "):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            inside = False
        elif inside and line.split()[0].upper() in FEEDBACK:
            new = re.sub(r"\bmult=1\b", f"mult={NO_MISMATCH_MULT}", line)
            if new == line:
                raise SystemExit(f"no mult=1 on {line.strip()}")
            lines[index] = new
            changed += 1
    if changed != len(FEEDBACK):
        raise SystemExit(f"changed {changed} feedback resistors, expected {len(FEEDBACK)}")
    return "".join(lines)


def value_control():
    names = []
    for device in FEEDBACK:
        for part in ("rhead", "rbody"):
            names.append(f"r.xcore.xfeedback.{device.lower()}.{part}")
    for device in OTHERS:
        for part in ("rhead", "rbody"):
            names.append(f"r.{device}.{part}")
    body = ["set num_threads=1", "op"]
    for name in names:
        body.append(f"let value = @{name}[resistance]")
        body.append(f'echo "{name} = $&value"')

        # Take the resistance at the run's temperature from the operating point
        body.append(f"let value = @{name}[p] / @{name}[i]^2")
        body.append(f'echo "{name}.hot = $&value"')
    return ".control\n" + "\n".join(body) + "\n.endc\n"


def make_deck(source, target, variant):
    target.mkdir(parents=True, exist_ok=True)
    cells = (source / "cells.spice").read_text()
    deck = (source / "run.sp").read_text()

    # Remove the feedback mismatch where asked
    if variant in ("without", "values_without"):
        cells = strip_feedback_mismatch(cells)

    # Swap the chop control block for a resistance listing
    if variant.startswith("values"):
        deck, count = re.subn(r"^\.control\n.*?^\.endc\n", value_control(), deck, flags=re.S | re.M)
        if count != 1:
            raise SystemExit(f"no single control block in {source / 'run.sp'}")

    (target / "cells.spice").write_text(cells)
    (target / "run.sp").write_text(deck)


def run_sample(corner, sample, variant):
    source = signoff_folder(corner, sample)
    target = HERE / f"{variant}_{corner}" / f"{corner}_sample_{sample}"
    if target.exists():
        shutil.rmtree(target)
    make_deck(source, target, variant)

    # Run ngspice with signoff's start-up file, as signoff does
    env = dict(os.environ, SPICE_USERINIT_DIR=str(HERE / f"with_{corner}" / "spice"))
    with open(target / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(target / "run.sp")], cwd=target, env=env,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise SystemExit(f"ngspice failed in {target}")
    seconds = usage.ru_utime + usage.ru_stime
    text = (target / "run.log").read_text()
    if re.search(r"^Error", text, flags=re.M):
        raise SystemExit(f"ngspice reported an error in {target}")

    # Run the chop post on the new waveform
    if not variant.startswith("values"):
        post = subprocess.run(POST, cwd=ROOT, env=dict(env, SIGNOFF_DIR=str(target)),
                              capture_output=True, text=True)
        if post.returncode != 0:
            raise SystemExit(f"post failed in {target}: {post.stderr}")
        (target / "post.log").write_text(post.stdout)
        text += post.stdout
    return target, text, seconds


def check_figures(target, text, variant):
    if variant.startswith("values"):
        needed = ["r.xcore.xfeedback.xri1.rbody"]
    else:
        needed = ["output_cm_v", "offset_uv", "ripple_off_mv"]
    for name in needed:
        if not re.search(rf"^{re.escape(name)}\s*=", text, flags=re.M):
            raise SystemExit(f"{name} missing in {target}")


def check_same(corner, sample):
    source = signoff_folder(corner, sample)
    target = HERE / f"same_{corner}" / f"{corner}_sample_{sample}"
    if (source / "chop.txt").read_bytes() != (target / "chop.txt").read_bytes():
        raise SystemExit(f"chop.txt of {target} differs from signoff's")
    def figure_lines(path):
        return [line for line in path.read_text().splitlines() if " = " in line]

    # Compare figures only, since signoff's post.log also holds the waveform's path
    if figure_lines(source / "post.log") != figure_lines(target / "post.log"):
        raise SystemExit(f"post.log figures of {target} differ from signoff's")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("variant", choices=["same", "without", "values_with", "values_without"])
    parser.add_argument("--samples", default="1-8")
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args()
    first, _, last = args.samples.partition("-")
    samples = range(int(first), int(last or first) + 1)

    # Run the samples two at a time
    total = 0.0
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.j) as pool:
        jobs = {pool.submit(run_sample, args.corner, sample, args.variant): sample for sample in samples}
        for job in concurrent.futures.as_completed(jobs):
            target, text, seconds = job.result()
            check_figures(target, text, args.variant)
            if args.variant == "same":
                check_same(args.corner, jobs[job])
            total += seconds
            print(f"{args.variant} {args.corner} sample {jobs[job]}: done in {seconds:.1f} CPU s", flush=True)
    print(f"{args.variant} {args.corner}: {len(samples)} samples, {total:.1f} CPU s in all", flush=True)


if __name__ == "__main__":
    sys.exit(main())
