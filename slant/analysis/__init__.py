import subprocess


def commit():
    """The checkout's commit as `git describe` names it, dirty when the tree holds changes."""
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
