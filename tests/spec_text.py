def set_key(text, section, key, value):
    """The spec text with one key of one section set to a new TOML value."""
    header = "[mixer]" if section == "mixer" else f"[mixer.{section}]"
    lines = text.splitlines()
    inside = False
    for index, line in enumerate(lines):
        if line.startswith("["):
            inside = line.strip() == header
        elif inside and line.split("=")[0].strip() == key:
            lines[index] = f"{key} = {value}"
            return "\n".join(lines) + "\n"
    raise KeyError(f"{header} {key}")
