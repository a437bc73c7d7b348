# Interactive ngspice session

import subprocess
from pathlib import Path

from measure import MeasureError


def batch(deck, folder, log_name):
    """Run a deck in ngspice's batch mode in the folder and return what it printed; any error raises."""
    return batches([(deck, log_name)], folder)[0]


def batches(runs, folder):
    """Run (deck, log name) pairs side by side, one ngspice batch process each, and return what each
    printed; an error in any of them raises once all have ended."""
    folder = Path(folder)
    started = [(deck, log_name, subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=subprocess.PIPE,
                                                  stderr=subprocess.STDOUT, text=True))
               for deck, log_name in runs]
    texts, failures = [], []
    for deck, log_name, process in started:
        text, _ = process.communicate()
        (folder / log_name).write_text(text)
        errors = [line for line in text.split("\n") if line.lower().startswith(("error", "fatal"))]
        if process.returncode != 0 or errors:
            failures.append(f"ngspice failed on {deck}: {(errors or ['exit code %d' % process.returncode])[0]}")
        texts.append(text)
    if failures:
        raise MeasureError("; ".join(failures))
    return texts


class Session:
    """One ngspice process fed commands through a pipe, so a search keeps its loaded models and mismatch draw."""

    def __init__(self, deck, folder, log_name="session.log"):
        self.folder = Path(folder)
        self.log = open(self.folder / log_name, "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command(f"source {deck}")

    def command(self, text):
        """Run commands and return what they printed; any error ends the search."""
        self.count += 1
        marker = f"session_done_{self.count}"
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line.rstrip("\n"))
        else:
            raise MeasureError(f"ngspice stopped while running: {text.splitlines()[0]}")
        errors = [line for line in lines if line.lower().lstrip().startswith(("error", "fatal")) or "not available" in line]
        if errors:
            raise MeasureError(f"ngspice: {errors[0].strip()} (after '{text.splitlines()[0]}')")
        return lines

    def value(self, name, text):
        """A number that the commands print as 'name = value'."""
        for line in self.command(text):
            words = line.replace("=", " = ").split()
            if len(words) >= 3 and words[0].lower() == name.lower() and words[1] == "=":
                try:
                    return float(words[2])
                except ValueError:
                    break
        raise MeasureError(f"ngspice printed no number for {name}")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=60)
        self.log.close()
