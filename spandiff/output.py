# Writing several files at once

from pathlib import Path


def write_together(targets):
    """Write each target path through a .part file beside it, and rename them all only once every one is
    written, so that a failure leaves none of them half made. A content is text, or a function that writes
    the file at the path it is given."""
    partials = {Path(target): Path(target).with_name(Path(target).name + ".part") for target in targets}
    try:
        for (target, partial), content in zip(partials.items(), targets.values()):
            target.parent.mkdir(parents=True, exist_ok=True)
            if callable(content):
                content(partial)
            else:
                partial.write_text(content)
        for target, partial in partials.items():
            partial.replace(target)
    finally:
        for partial in partials.values():
            partial.unlink(missing_ok=True)
