# Magic script and run

import subprocess

from .. import AnofitError, kit


def run_magic(script, folder, log_name):
    rcfile = kit.magicrc()
    log = folder / log_name
    try:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
            cwd=folder, capture_output=True, text=True, timeout=900, stdin=subprocess.DEVNULL, env=kit.environment(),
        )
    except FileNotFoundError:
        raise AnofitError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise AnofitError(f"magic did not finish {script.name} within 900 s") from None
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "ANOFIT DONE" not in text or "ANOFIT ERROR" in text:
        tail = "\n".join(text.strip().splitlines()[-12:])
        raise AnofitError(f"magic failed on {script.name} (log {log}):\n{tail}")
    return text


def write_script(drawing, folder, block):
    lines = ["drc off", "snap internal", "addpath cells", f"load {block} -silent", "box 0 0 0 0"]
    for name, cell, x, y in drawing.instances:
        lines += [f"box position {x} {y}", f"getcell {cell} child 0 0", f"identify {name}"]
    for shape in drawing.shapes:
        lines.append(f"box values {shape.x0} {shape.y0} {shape.x1} {shape.y1}")
        lines.append(f"paint {shape.layer}")
    for index, (net, layer, x0, y0, x1, y1) in enumerate(drawing.labels, start=1):
        lines += [f"box values {x0} {y0} {x1} {y1}", f"label {net} c {layer}", f"port make {index}"]
    lines += [
        "select top cell",
        'set bb [box values]',
        'puts "ANOFIT BBOX [lindex $bb 0] [lindex $bb 1] [lindex $bb 2] [lindex $bb 3]"',
        "drc on", "drc check", "drc catchup",
        'set why [drc listall why]',
        'set n 0',
        'foreach {rule boxes} $why { incr n [llength $boxes]; puts "ANOFIT RULE [llength $boxes] $rule"; foreach b [lrange $boxes 0 7] { puts "ANOFIT AT $b" } }',
        'puts "ANOFIT DRC $n"',
        f"save {block}",
        f"gds write {block}.gds",
        'puts "ANOFIT DONE"',
        "quit -noprompt",
    ]
    script = folder / f"{block}.tcl"
    script.write_text("\n".join(lines) + "\n")
    return script
