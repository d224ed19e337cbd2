import bisect
import gzip
import re
import zlib
from pathlib import Path


class ShippedError(Exception):
    pass


# SLICING

# Strings and comments are matched whole so that braces inside them are skipped.
# A lone quote or comment opener is unterminated. The patterns are unrolled
# because the plain forms take over a second on the AO files.
_COMMENT = r'/\*[^*]*\*+(?:[^/*][^*]*\*+)*/'
_STRING = r'"[^"\\]*(?:\\[\s\S][^"\\]*)*"'
_COARSE = re.compile(rf'(?=[{{}}"/])(?:{_COMMENT}|{_STRING}|[{{}}]|/\*|")')
_COMMENT_OR_STRING = re.compile(rf'{_COMMENT}|{_STRING}')
_HEAD = re.compile(r'([A-Za-z_]\w*)\s*\(([^()]*)\)\s*$')
_STATEMENT = re.compile(r'(?m)^[ \t]*([A-Za-z_]\w*)\s*[:(]')


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ShippedError(f"{path}: Liberty file does not exist")
    try:
        if path.name.endswith(".gz"):
            with gzip.open(path, "rb") as stream:
                data = stream.read()
        else:
            data = path.read_bytes()
        return data.decode("utf-8")
    except EOFError:
        raise ShippedError(f"{path} line {_gzip_lines(path)}: the compressed file ends there, before its "
                           "end-of-stream marker; is the file cut short?") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ShippedError(f"{path}: cannot read Liberty file ({error})") from error


def _gzip_lines(path):
    # Text lines that a cut gzip stream still holds
    data = zlib.decompressobj(zlib.MAX_WBITS | 16).decompress(path.read_bytes())
    return data.count(b"\n") + 1


def _head(text, start, brace):
    window = _COMMENT_OR_STRING.sub(lambda m: m.group(0) if m.group(0)[0] == '"' else " ",
                                    text[max(start, brace - 2000):brace])
    match = _HEAD.search(window)
    if not match:
        return None, []
    return match.group(1), _args(match.group(2))


def _args(raw):
    return [a.strip().strip('"') for a in raw.split(",")] if raw.strip() else []


def line_at(text, position):
    return text.count("\n", 0, position) + 1


def _line_start(text, position):
    begin = text.rfind("\n", 0, position) + 1
    return begin if not text[begin:position].strip() else position


def slice_cell(text, path, cell):
    # Offsets of the library head, the end of the header and the span of the cell group
    depth = 0
    last = 0
    library = header_end = None
    found = []
    opened = None

    for match in _COARSE.finditer(text):
        token = match.group(0)
        if token in ('"', "/*"):
            kind = "comment" if token == "/*" else "string"
            raise ShippedError(f"{path} line {line_at(text, match.start())}: unterminated {kind}")
        if token != "{" and token != "}":
            continue

        if token == "{":
            if depth == 0 and library is None:
                name, _ = _head(text, last, match.start())
                if name != "library":
                    raise ShippedError(f"{path}: file does not start with a library group")
                library = text.rfind("library", 0, match.start())
            elif depth == 1:
                name, args = _head(text, last, match.start())
                if name == "cell":
                    head = text.rfind("cell", last, match.start())
                    if header_end is None:
                        header_end = _line_start(text, head)
                    if args and args[0] == cell:
                        opened = _line_start(text, head)
            depth += 1
        else:
            depth -= 1
            if depth < 0:
                raise ShippedError(f"{path} line {line_at(text, match.start())}: unbalanced '}}'")
            if depth == 1 and opened is not None:
                found.append((opened, match.end()))
                opened = None
            if depth == 0 and library is not None:
                break
        last = match.end()

    if library is None:
        raise ShippedError(f"{path}: no library group found")
    if depth != 0:
        raise ShippedError(f"{path} line {line_at(text, len(text))}: the file ends before the library group of line "
                           f"{line_at(text, library)} closes ({depth} groups open); is it cut short?")
    if header_end is None:
        raise ShippedError(f"{path}: no cell group at library level")
    if not found:
        raise ShippedError(f"{path}: cell {cell} is not in the file")
    if len(found) > 1:
        raise ShippedError(f"{path}: cell {cell} appears {len(found)} times")
    return library, header_end, found[0]


# STRUCTURE OF A SLICE

class Node:
    def __init__(self, name, args, line):
        self.name = name
        self.args = args
        self.line = line
        self.children = []
        self.attributes = {}   # name -> line of first occurrence


class Lines:  # line in the whole file of an offset inside one piece of it
    def __init__(self, text, start, first_line):
        self.start = start
        self.first = first_line
        self.newlines = [m.start() for m in re.finditer("\n", text)]

    def __call__(self, offset):
        return self.first + bisect.bisect_left(self.newlines, offset - self.start)


def _mask(text):
    # Blank out comments and string contents, keeping length and newlines.
    def blank(match):
        body = match.group(0)
        inner = re.sub(r"[^\n]", " ", body[1:-1] if body[0] == '"' else body)
        return f'"{inner}"' if body[0] == '"' else inner
    return _COMMENT_OR_STRING.sub(blank, text)


def outline(text, offset, line_of, root):
    # Group tree of a piece of Liberty text with line numbers, appended under root
    masked = _mask(text)
    stack = [root]
    start = 0
    for match in re.finditer(r"[{};]", masked):
        region = masked[start:match.start()]
        statements = list(_STATEMENT.finditer(region))
        if match.group(0) == "{":
            statements = statements[:-1]
        for statement in statements:
            stack[-1].attributes.setdefault(statement.group(1),
                                            line_of(offset + start + statement.start(1)))

        if match.group(0) == "{":
            head = _HEAD.search(region)
            name = head.group(1) if head else ""
            args = _args(text[start + head.start(2):start + head.end(2)]) if head else []
            node = Node(name, args, line_of(offset + start + (head.start(1) if head else 0)))
            stack[-1].children.append(node)
            stack.append(node)
        elif match.group(0) == "}":
            if len(stack) > 1:
                stack.pop()
        start = match.end()
    return root


def attach(group, node, nodes):
    nodes[id(group)] = node
    if len(group.groups) != len(node.children):
        raise ShippedError(f"group {group.group_name} line {node.line}: "
                           f"sliced outline does not match the parsed groups")
    for child_group, child_node in zip(group.groups, node.children):
        if child_group.group_name != child_node.name:
            raise ShippedError(f"line {child_node.line}: expected group {child_node.name}, "
                               f"parser gave {child_group.group_name}")
        attach(child_group, child_node, nodes)
