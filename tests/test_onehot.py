import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 5e-9
FIRST_EDGE = 2.5e-9


def thermometer(code):
    word = np.zeros(31, dtype=bool)
    word[:code] = True
    return word


def bubble_word(position):
    word = thermometer(position + 1)
    word[position - 1] = False
    return word


def hot_line(code):
    line = np.zeros(31, dtype=bool)
    if code:
        line[code - 1] = True
    return line


def write_words(path, words, lines, line_delay=0.6, difference=0.05, drop=None):
    """A bank record: word n at the inputs before edge n, its one-hot lines from edge n + line_delay periods."""
    count = len(words)
    time = np.arange(0, FIRST_EDGE + (count + 0.5) * PERIOD, 10e-12)
    phase = (time - FIRST_EDGE) % PERIOD
    clock = np.where((time >= FIRST_EDGE) & (phase < PERIOD / 2), 1.8, 0.0)

    # word n holds from a quarter period after edge n - 1
    word_index = np.clip(np.floor((time - FIRST_EDGE - PERIOD / 4) / PERIOD).astype(int) + 1, 0, count - 1)
    line_index = np.floor((time - FIRST_EDGE) / PERIOD - line_delay).astype(int)
    columns = {"time": time, "v(clk)": clock}
    for k in range(1, 32):
        columns[f"input{k}"] = np.where(np.asarray(words)[word_index, k - 1], difference, -difference)
    for k in range(1, 32):
        high = np.asarray(lines)[np.clip(line_index, 0, count - 1), k - 1] & (line_index >= 0)
        columns[f"v(onehot{k})"] = np.where(high, 1.8, 0.0)
    if drop:
        del columns[drop]
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="")
    return path


def run_post(path, skip=2):
    return subprocess.run([sys.executable, "-m", "measure.post", "onehot", str(path), "--skip", str(skip)],
                          cwd=ROOT, capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def sequence():
    """Words and their corrected codes: two empty words, single bubbles and clean codes."""
    words = [thermometer(0), thermometer(0)]
    codes = [0, 0]
    for position in range(1, 31):
        words.append(bubble_word(position))
        codes.append(position - 1 if position > 1 else 0)
    for code in [31, 0, 16, 15, 1, 30, 5, 31]:
        words.append(thermometer(code))
        codes.append(code)
    return words, codes


# clean and bubble words
def test_correct_bank_has_no_failures(tmp_path):
    words, codes = sequence()
    path = write_words(tmp_path / "words.txt", words, [hot_line(code) for code in codes])
    assert printed(run_post(path)) == {"onehot_failures": 0, "words_checked": len(words) - 2}


def test_one_wrong_line_is_one_failure(tmp_path):
    words, codes = sequence()
    lines = [hot_line(code) for code in codes]
    lines[10] = hot_line(codes[10] + 1)
    lines[20][3] = True
    assert printed(run_post(write_words(tmp_path / "words.txt", words, lines)))["onehot_failures"] == 2


def test_uncorrected_bubble_fails(tmp_path):
    words, codes = sequence()
    lines = [hot_line(code) for code in codes]

    # a cell that ignores t(k-1) also fires above the bubble
    lines[9] = hot_line(codes[9]) | hot_line(9)
    assert printed(run_post(write_words(tmp_path / "words.txt", words, lines)))["onehot_failures"] == 1


def test_inverted_inputs_fail(tmp_path):
    codes = [0, 0, 5, 20, 0, 31, 12, 3]
    words = [thermometer(code) for code in codes]
    path = write_words(tmp_path / "words.txt", words, [hot_line(code) for code in codes], difference=-0.05)
    assert printed(run_post(path))["onehot_failures"] == 6


# reading instants
def test_lines_one_period_late_fail(tmp_path):
    codes = [0, 0, 5, 20, 7, 31, 12, 3]
    words = [thermometer(code) for code in codes]
    path = write_words(tmp_path / "words.txt", words, [hot_line(code) for code in codes], line_delay=1.6)
    assert printed(run_post(path))["onehot_failures"] == 6


def test_lines_after_the_next_edge_fail(tmp_path):
    codes = [0, 0, 5, 20, 7, 31, 12, 3]
    words = [thermometer(code) for code in codes]
    path = write_words(tmp_path / "words.txt", words, [hot_line(code) for code in codes], line_delay=1.05)
    assert printed(run_post(path))["onehot_failures"] == 6


def test_skip_leaves_words_out(tmp_path):
    codes = [0, 0, 5, 20, 7, 31, 12, 3]
    words = [thermometer(code) for code in codes]
    lines = [hot_line(code) for code in codes]
    lines[2] = hot_line(6)
    path = write_words(tmp_path / "words.txt", words, lines)
    assert printed(run_post(path, skip=2)) == {"onehot_failures": 1, "words_checked": 6}
    assert printed(run_post(path, skip=3)) == {"onehot_failures": 0, "words_checked": 5}


# broken input
def test_input_near_threshold_fails(tmp_path):
    codes = [0, 0, 5, 20]
    words = [thermometer(code) for code in codes]
    path = write_words(tmp_path / "words.txt", words, [hot_line(code) for code in codes], difference=0.005)
    result = run_post(path)
    assert result.returncode != 0 and "threshold" in result.stderr


def test_missing_line_fails(tmp_path):
    codes = [0, 0, 5, 20]
    words = [thermometer(code) for code in codes]
    path = write_words(tmp_path / "words.txt", words, [hot_line(code) for code in codes], drop="v(onehot7)")
    result = run_post(path)
    assert result.returncode != 0 and "v(onehot7)" in result.stderr


def test_two_hot_positions_at_the_inputs_fail(tmp_path):
    words = [thermometer(0), thermometer(0), thermometer(3) | thermometer(12) & ~thermometer(10)]
    path = write_words(tmp_path / "words.txt", words, [hot_line(0)] * 3)
    result = run_post(path)
    assert result.returncode != 0 and "more than one hot position" in result.stderr


def test_garbled_record_fails():
    result = run_post(CASES / "garbled_onehot.txt", skip=0)
    assert result.returncode != 0 and "not a number" in result.stderr


def test_missing_record_fails(tmp_path):
    result = run_post(tmp_path / "absent.txt")
    assert result.returncode != 0 and "no data file" in result.stderr
