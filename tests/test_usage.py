import doctest
import os
import re
import shlex
import shutil
import subprocess
import textwrap
import tomllib
from dataclasses import dataclass

import klayout.db as db
import pytest

from conftest import ROOT

PAGE = ROOT / "doc/usage.rst"
LANGUAGES = ("python", "pycon", "toml", "console")
DIRECTIVE = re.compile(r"\.\. code-block::(.*)$")
UNDERLINE = re.compile(r"([=\-~^\"'`#*+])\1+$")

# the cell that each example section writes, in page order
EXAMPLES = ("my_rings", "my_coil", "my_bank", "my_pair_dnw")


class PageError(ValueError):
    pass


@dataclass
class Block:
    language: str
    text: str
    line: int
    section: str


def _indent(line):
    return len(line) - len(line.lstrip())


def _check(language, text, line):
    try:
        if language == "python":
            compile(text, f"usage.rst line {line}", "exec")
        elif language == "toml":
            tomllib.loads(text)
    except (SyntaxError, tomllib.TOMLDecodeError) as error:
        raise PageError(f"line {line}: {language} block does not parse: {error}") from error
    first = text.splitlines()[0]
    if language == "pycon" and not first.startswith(">>> "):
        raise PageError(f"line {line}: pycon block does not start with a prompt")
    if language == "console" and not first.startswith("$ "):
        raise PageError(f"line {line}: console block does not start with a command")


def code_blocks(page):
    """Every code block of an rst page in order, with the title of the section that holds it."""
    lines = page.splitlines()
    if any(line.lstrip().startswith("```") for line in lines):
        raise PageError("markdown fence in an rst page")

    blocks, section, index = [], None, 0
    while index < len(lines):
        line = lines[index]
        below = lines[index + 1] if index + 1 < len(lines) else ""
        if line.strip() and UNDERLINE.match(below) and len(below) >= len(line.strip()):
            section = line.strip()
        directive = DIRECTIVE.match(line.strip())
        if directive is None:
            index += 1
            continue

        language = directive.group(1).strip()
        if language not in LANGUAGES:
            raise PageError(f"line {index + 1}: code block in {language or 'no language'}")
        if below.strip():
            raise PageError(f"line {index + 1}: no blank line after the directive")
        end = index + 2
        while end < len(lines) and (not lines[end].strip() or _indent(lines[end]) > _indent(line)):
            end += 1
        if end < len(lines) and lines[end - 1].strip():
            raise PageError(f"line {end + 1}: code block runs into text without a blank line")
        text = textwrap.dedent("\n".join(lines[index + 2:end])).strip("\n")
        if not text:
            raise PageError(f"line {index + 1}: empty code block")
        _check(language, text, index + 1)
        blocks.append(Block(language, text + "\n", index + 1, section))
        index = end

    if not any(block.language == "python" for block in blocks):
        raise PageError("no python example on the page")
    return blocks


def interpreter(script):
    """.venv-hdl21 runs a script that imports hdl21, .venv every other."""
    folder = ".venv-hdl21" if re.search(r"^\s*(import|from)\s+hdl21\b", script, re.M) else ".venv"
    python = ROOT / folder / "bin/python"
    assert python.exists(), f"{python} is missing: make {folder}/ready builds it"
    return python


def run_examples(blocks, folder):
    """Run the python blocks of each section in a folder of its own; returns (section, folder, error) in order."""
    sections = []
    for block in blocks:
        if block.language == "python":
            if not sections or sections[-1][0] != block.section:
                sections.append((block.section, []))
            sections[-1][1].append(block)

    ran = []
    environment = os.environ | {"PYTHONPATH": str(ROOT)}
    for number, (section, scripts) in enumerate(sections):
        place = folder / f"example{number}"
        place.mkdir()
        error = None
        for block in scripts:
            path = place / f"line{block.line}.py"
            path.write_text(block.text)
            try:
                done = subprocess.run([str(interpreter(block.text)), path.name], cwd=place, env=environment,
                                      capture_output=True, text=True, timeout=300)
            except subprocess.TimeoutExpired:
                error = f"the script at line {block.line} ran out of time"
                break
            if done.returncode:
                error = f"the script at line {block.line} exited with {done.returncode}:\n{done.stderr[-3000:]}"
                break
        ran.append((section, place, error))
    return ran


@pytest.fixture(scope="module")
def page():
    return code_blocks(PAGE.read_text())


@pytest.fixture(scope="module")
def examples(page, tmp_path_factory):
    return run_examples(page, tmp_path_factory.mktemp("usage"))


def test_every_example_listed(examples):
    assert len(examples) == len(EXAMPLES), [section for section, _, _ in examples]


@pytest.mark.parametrize("index, cell", list(enumerate(EXAMPLES)), ids=EXAMPLES)
def test_example(examples, index, cell):
    section, folder, error = examples[index]
    assert error is None, f"{section}: {error}"

    gds, netlist = folder / f"{cell}.gds", folder / f"{cell}.spice"
    assert gds.exists() and gds.stat().st_size > 0, f"{section} wrote no {gds.name}"
    assert netlist.exists() and netlist.stat().st_size > 0, f"{section} wrote no {netlist.name}"

    layout = db.Layout()
    layout.read(str(gds))
    assert [top.name for top in layout.top_cells()] == [cell]
    assert re.search(rf"^\.subckt\s+{cell}\s*$", netlist.read_text(), re.I | re.M)


def test_refusal(page):
    sessions = [block for block in page if block.language == "pycon"]
    assert len(sessions) == 1
    session = sessions[0]
    test = doctest.DocTestParser().get_doctest(session.text, {}, "usage refusal", str(PAGE), session.line)
    refusals = [example for example in test.examples if example.exc_msg]
    assert len(refusals) == 1
    assert re.match(r"slant\.(sizes\.SizeError|tech\.RuleError): .* breaks \S+ \(", refusals[0].exc_msg)

    report = []
    result = doctest.DocTestRunner().run(test, out=report.append)
    assert result.attempted == len(test.examples) and result.failed == 0, "".join(report)


def test_install_targets(page):
    installs = [block for block in page if block.language == "console" and "make " in block.text]
    assert len(installs) == 1
    for line in installs[0].text.splitlines():
        command = shlex.split(line.removeprefix("$ "))
        assert command[0] == "make" and len(command) == 2
        done = subprocess.run(["make", "-n", command[1]], cwd=ROOT, capture_output=True, text=True, timeout=60)
        assert done.returncode == 0, done.stderr


def _signoff(command, folder):
    assert shutil.which("signoff"), "signoff is not on PATH"
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def _drawn_key(page, examples):
    """The page's configuration, its console block and the folder of the example that drew its cell."""
    configurations = [block for block in page if block.language == "toml"]
    consoles = [block for block in page if block.language == "console" and "signoff " in block.text]
    assert len(configurations) == 1 and len(consoles) == 1
    cells = tomllib.loads(configurations[0].text)["library"]["cells"]
    assert len(cells) == 1 and cells[0] in EXAMPLES
    section, folder, error = examples[EXAMPLES.index(cells[0])]
    assert error is None, f"{section}: {error}"
    return configurations[0].text, consoles[0].text, folder


def test_signoff_drc(page, examples):
    configuration, console, folder = _drawn_key(page, examples)
    commands = [line.removeprefix("$ ") for line in console.splitlines() if line.startswith("$ ")]
    assert len(commands) == 1
    command = shlex.split(commands[0])
    assert command[0] == "signoff"
    name = next(argument for argument in command if argument.endswith(".toml"))
    (folder / name).write_text(configuration)

    printed = _signoff(command, folder)
    assert "PASS  drc" in printed
    assert printed.strip().splitlines()[-1].startswith("SIGNOFF PARTIAL")
    shown = [line for line in console.splitlines() if not line.startswith("$ ") and line.strip() != "..."]
    for line in shown:
        assert line in printed.splitlines(), f"the page shows {line!r}, which signoff no longer prints"


def test_signoff_lvs(page, examples):
    """The page's key with the example's netlist as its schematic, as the page says LVS needs."""
    configuration, _, folder = _drawn_key(page, examples)
    with_schematic = re.sub(r'(?m)^schematic = ""$', 'schematic = "{cell}.spice"', configuration)
    assert with_schematic != configuration
    (folder / "my_key_lvs.toml").write_text(with_schematic)

    printed = _signoff(["signoff", "run", "my_key_lvs.toml", "--only", "lvs"], folder)
    assert re.search(r"^PASS\s+lvs\b", printed, re.M), printed


# the reader and the runner on pages of their own

BROKEN_PAGES = {
    "no language": "Title\n=====\n\n.. code-block::\n\n   print(1)\n",
    "unknown language": "Title\n=====\n\n.. code-block:: pyhton\n\n   print(1)\n",
    "no blank line": "Title\n=====\n\n.. code-block:: python\n   print(1)\n",
    "empty": "Title\n=====\n\n.. code-block:: python\n\nText after.\n",
    "runs into text": "Title\n=====\n\n.. code-block:: python\n\n   print(1)\nText after.\n",
    "unclosed bracket": "Title\n=====\n\n.. code-block:: python\n\n   print(\n\nText after.\n",
    "unclosed fence": "Title\n=====\n\n```python\nprint(1)\n",
    "bad toml": "Title\n=====\n\n.. code-block:: python\n\n   print(1)\n\n.. code-block:: toml\n\n   cells = [\n",
}


@pytest.mark.parametrize("text", BROKEN_PAGES.values(), ids=list(BROKEN_PAGES))
def test_reader_refuses_broken_block(text):
    with pytest.raises(PageError):
        code_blocks(text)


@pytest.mark.parametrize("text", ["Title\n=====\n\nProse only.\n",
                                  "Title\n=====\n\n.. code-block:: toml\n\n   kind = \"analog\"\n"],
                         ids=["prose", "no python"])
def test_reader_refuses_page_without_example(text):
    with pytest.raises(PageError):
        code_blocks(text)


def test_reader_keeps_order_and_sections():
    text = ("Title\n=====\n\nOne\n---\n\n.. code-block:: python\n\n   a = 1\n\n   b = 2\n\n"
            "Two\n---\n\n.. code-block:: pycon\n\n   >>> 1\n   1\n")
    blocks = code_blocks(text)
    assert [(block.language, block.section) for block in blocks] == [("python", "One"), ("pycon", "Two")]
    assert blocks[0].text == "a = 1\n\nb = 2\n"


def test_stale_example_fails(tmp_path):
    text = ("Ring\n====\n\n.. code-block:: python\n\n"
            "   from slant.layout.draw import Box, new_layout\n"
            "   from slant.layout.guard_ring import guard_ring\n\n"
            "   guard_ring(new_layout(), Box(0.0, 0.0, 4.0, 4.0), \"p\", width=0.2)\n")
    [(section, _, error)] = run_examples(code_blocks(text), tmp_path)
    assert section == "Ring" and error is not None and "slant.ring.1" in error
