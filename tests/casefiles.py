def writer(folder):
    """A function that writes a test input under folder, making its parents."""
    def write(path, text):
        path = folder / path
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path
    return write


def value_log(pairs, form="g"):
    """Lines of name = value, as the benches print them."""
    return "".join(f"{name} = {value:{form}}\n" for name, value in pairs)
