def stand_in(tmp_path, script):
    """A folder for PATH that holds an ngspice running script, or none when script is None."""
    folder = tmp_path / "bin"
    folder.mkdir()
    if script is not None:
        path = folder / "ngspice"
        path.write_text("#!/bin/sh\n" + script)
        path.chmod(0o755)
    return folder
