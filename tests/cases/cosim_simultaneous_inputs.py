"""Prints the CODE section of cosim_simultaneous_inputs.sp: an Euler walk that steps every code to
every other code once, one step a nanosecond from 8 ns, with 50 ps edges that pass vlogic/2 at a
PWL corner."""

FIRST, DWELL, EDGE = 8, 1, 0.05   # ns


def walk():
    successors = {code: [other for other in range(16) if other != code] for code in range(16)}
    stack, path = [0], []
    while stack:
        code = stack[-1]
        if successors[code]:
            stack.append(successors[code].pop())
        else:
            path.append(stack.pop())
    path.reverse()
    assert len(path) == 241 and len(set(zip(path, path[1:]))) == 240
    return path


def nanoseconds(time):
    return f"{time:.3f}".rstrip("0").rstrip(".") + "n"


def source(bit, codes):
    points, level = ["0 0"], 0
    for step, code in enumerate(codes):
        new = (code >> bit) & 1
        if new != level:
            start = FIRST + step * DWELL
            points += [f"{nanoseconds(start)} {1.2 * level:g}", f"{nanoseconds(start + EDGE / 2)} 0.6",
                       f"{nanoseconds(start + EDGE)} {1.2 * new:g}"]
            level = new
    lines, line = [], f"Vcode{bit} code{bit}_source 0 pwl("
    for point in points:
        if len(line) + len(point) > 96:
            lines.append(line.rstrip())
            line = "+ "
        line += point + " "
    delay = {0: "", 1: " td={skew}"}.get(bit, f" td={{{bit} * skew}}")
    lines.append(line.rstrip() + ")" + delay)
    return "\n".join(lines + [f"Rcode{bit} code{bit}_source code{bit} 100"])


if __name__ == "__main__":
    codes = walk()
    print("\n".join(source(bit, codes) for bit in (3, 2, 1, 0)))
