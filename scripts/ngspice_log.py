"""Failed analyses in an ngspice log"""

import re

MARKER = "analysis: "

# A failed gmin stepping hands over to source stepping, so only the later steps count
FAILURE = re.compile(r"(?<!gmin stepping )failed|Transient op started|timestep too small|Warning from checkvalid|"
                     r"\berror\b|aborted|no such vector", re.IGNORECASE)


class LogError(ValueError):
    pass


def failed_analysis(text):
    """The first analysis whose lines show a failure, with that line, or None.

    The deck echoes 'analysis: NAME' before each analysis. ngspice's two streams must reach the log
    merged and line-buffered, or a message can land under the wrong analysis.
    """
    analysis = "set-up"
    for line in text.splitlines():
        if line.startswith(MARKER):
            analysis = line[len(MARKER):].strip()
        elif FAILURE.search(line):
            return analysis, line.strip()
    return None


def check_log(text, final):
    """Raise LogError unless every analysis ran clean and the deck reached its final marker."""
    failure = failed_analysis(text)
    if failure is not None:
        raise LogError(f"the analysis '{failure[0]}' failed: {failure[1]}")
    reached = [line[len(MARKER):].strip() for line in text.splitlines() if line.startswith(MARKER)]
    if final not in reached:
        last = f"the last was '{reached[-1]}'" if reached else "no analysis was announced"
        raise LogError(f"the deck stopped before '{final}' ({last})")
