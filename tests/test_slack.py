# ------------------------------------------------------------------
# test_slack.py    worst setup and hold slack of the routed block
# ------------------------------------------------------------------

import pytest

from identicalvoter.block import slack
from identicalvoter.block.slack import SlackError

REPORT = "OpenSTA 3.1.0\nworst slack max 1.2170\nworst slack min 0.4070\n"


@pytest.mark.parametrize("text", [REPORT, "worst slack min 0.4070\nworst slack max 1.2170\n"])
def test_worst_slack_in_either_order(text):
    assert slack.worst_slack(text) == (1.217, 0.407)


def test_negative_slack_is_read():
    assert slack.worst_slack("worst slack max -0.0100\nworst slack min -0.0020\n") == (-0.01, -0.002)


@pytest.mark.parametrize("text, message", [
    ("worst slack max 1.2170\n", "no worst min slack"),
    ("", "no worst max or min slack"),
    ("worst slack max 1.2170\nworst slack min x\n", "as 'x'"),
    (REPORT + "worst slack min 0.1\n", "min slack twice"),
    ("Error: shuttle.v line 3, syntax error\n" + REPORT, "syntax error"),
])
def test_missing_or_garbled_report_fails(text, message):
    with pytest.raises(SlackError, match=message):
        slack.worst_slack(text)


def test_corner_without_kit_liberty_fails():
    with pytest.raises(SlackError, match="no kit Liberty is set for corner nokit"):
        slack.script("nokit", "/opt/orfs/flow", "build/block", "build", "shuttle")
