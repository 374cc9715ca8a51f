"""A test file of the fixture tree (not collected: its name does not start with test_)."""


def test_present():
    pass
