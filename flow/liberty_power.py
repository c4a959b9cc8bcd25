"""Ramtick Liberty copy for power from simulated activity"""

import re


class LibertyError(Exception):
    pass


GROUP_START = re.compile(r"\b(cell|pin|internal_power)\s*\(([^)]*)\)\s*\{")


def matching_brace(text, start):
    """Index just past the brace that closes the one at start."""
    depth = 0
    index = start
    while index < len(text):
        character = text[index]
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return index + 1
        elif character == '"':
            end = text.find('"', index + 1)
            if end < 0:
                raise LibertyError("a quoted string never ends")
            index = end
        index += 1
    raise LibertyError("a group never closes")


def child_groups(text, name):
    """Yield (start, end, body) of the groups called name directly in text."""
    index = 0
    while True:
        match = GROUP_START.search(text, index)
        if not match:
            return
        end = matching_brace(text, match.end() - 1)
        if match.group(1) == name:
            yield match.start(), end, text[match.end():end - 1]
            index = end
        else:
            index = end


def input_pin(body):
    """Whether a pin group's own attributes make it an input."""
    own = body
    for start, end, _ in reversed(list(child_groups(body, "internal_power"))):
        own = own[:start] + own[end:]
    return re.search(r'\bdirection\s*:\s*"?input"?\s*;', own) is not None


def drop_unconditional_input_power(text):
    """Remove each input pin's internal_power group without a when where the pin has one with it.

    OpenSTA adds an input pin's unconditional group to its conditional ones, so a flop's clock pin
    is counted twice. Returns the new text and the number of groups removed.
    """
    library = re.search(r"\blibrary\s*\([^)]*\)\s*\{", text)
    if not library:
        raise LibertyError("no library group")
    if text[matching_brace(text, library.end() - 1):].strip():
        raise LibertyError("text follows the library group")
    removed = 0
    pieces = []
    position = 0
    cells = list(child_groups(text, "cell"))
    if not cells:
        raise LibertyError("no cell group")
    for cell_start, cell_end, _ in cells:
        cell_text = text[cell_start:cell_end]
        opening = cell_text.index("{") + 1
        for pin_start, pin_end, pin_body in child_groups(cell_text[opening:-1], "pin"):
            if not input_pin(pin_body):
                continue
            groups = list(child_groups(pin_body, "internal_power"))
            conditional = [group for group in groups if re.search(r"\bwhen\s*:", group[2])]
            if not conditional:
                continue
            body_offset = cell_start + opening + pin_start + pin_body_offset(cell_text[opening:-1], pin_start)
            for group_start, group_end, group_body in groups:
                if re.search(r"\bwhen\s*:", group_body):
                    continue
                pieces.append(text[position:body_offset + group_start])
                position = body_offset + group_end
                removed += 1
    pieces.append(text[position:])
    return "".join(pieces), removed


def pin_body_offset(text, pin_start):
    """Offset of a pin group's body from the group's start."""
    return text.index("{", pin_start) + 1 - pin_start
