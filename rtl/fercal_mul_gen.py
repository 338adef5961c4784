#!/usr/bin/env python3
"""Writes rtl/fercal_mul.sv: the 16 x 14 Booth multiply-add with a Dadda tree for each DROP."""

import argparse
from pathlib import Path

WIDTH = 30
ROWS = 7
ROW_BITS = 17
DROPS = (8, 12)


def offset_of(drop):
    """Sign-extension constant of the rows, plus the mean of the bits left out below drop.

    Each row is kept as an unsigned 17-bit number with its sign bit inverted, which adds 2^16
    to it; a bit of a row or a negation bit is 1 with a probability of 3/8 on random operands.
    """
    total = 0
    for column in range(drop):
        total += 3 * (1 << column) * (column // 2 + 1 + (1 if column % 2 == 0 else 0))
    return (0x2AAB0000 + (total + 4) // 8) % (1 << WIDTH)


def columns_of(drop):
    """Bits of each column, the late ones (rows) after the early ones (addend, constants)."""
    offset = offset_of(drop)
    columns = [[] for _ in range(WIDTH)]
    for column in range(WIDTH):
        columns[column].append(f"addend[{column}]")
        if offset >> column & 1:
            columns[column].append("1'b1")
    for row in range(ROWS):
        if 2 * row >= drop:
            columns[2 * row].append(f"negative[{row}]")
        for bit in range(ROW_BITS):
            column = 2 * row + bit
            if drop <= column < WIDTH:
                columns[column].append(f"rows[{ROW_BITS * row + bit}]")
    return columns


def dadda(columns):
    """Stages of full and half adders that bring every column down to two bits."""
    targets = [2]
    while targets[-1] < max(len(bits) for bits in columns):
        targets.append(targets[-1] * 3 // 2)
    targets = targets[-2::-1]

    stages = []
    for number, target in enumerate(targets, start=1):
        fulls, halves = [], []
        following = [[] for _ in range(WIDTH)]
        for column in range(WIDTH):
            bits = list(columns[column])
            kept = []
            carries_in = len(following[column])
            while len(bits) + len(kept) + carries_in > target and len(bits) >= 2:
                if len(bits) + len(kept) + carries_in - target >= 2 and len(bits) >= 3:
                    index = len(fulls)
                    fulls.append((bits.pop(0), bits.pop(0), bits.pop(0)))
                    kept.append(f"sum{number}[{index}]")
                    if column + 1 < WIDTH:
                        following[column + 1].append(f"carry{number}[{index}]")
                else:
                    index = len(halves)
                    halves.append((bits.pop(0), bits.pop(0)))
                    kept.append(f"half_sum{number}[{index}]")
                    if column + 1 < WIDTH:
                        following[column + 1].append(f"half_carry{number}[{index}]")
                carries_in = len(following[column])
            following[column] = kept + bits + following[column]
        stages.append((number, fulls, halves))
        columns = following
    if max(len(bits) for bits in columns) > 2:
        raise ValueError("the tree does not reach two bits a column")
    return stages, columns


def concatenation(names):
    return "{" + ", ".join(reversed(names)) + "}"


def function_of(drop):
    # Each column is compressed from its front, so the early bits (addend and constants) go
    # into the first stages and the rows, which wait for the multiplicand, into the later ones.
    stages, final = dadda(columns_of(drop))
    lines = [
        f"    function automatic logic [29:0] sum_{drop}(input logic [15:0] multiplicand,",
        "                                            input logic [13:0] multiplier,",
        "                                            input logic [29:0] addend);",
        "        logic [14:0]      recoded;",
        "        logic [118:0]     rows;",
        "        logic [6:0]       negative;",
    ]
    for number, fulls, halves in stages:
        if fulls:
            lines.append(f"        logic [{len(fulls) - 1}:0] sum{number}, carry{number};")
        if halves:
            lines.append(f"        logic [{len(halves) - 1}:0] half_sum{number}, half_carry{number};")
    lines += [
        "",
        "        recoded = {multiplier, 1'b0};",
        "        for (int i = 0; i < 7; i++) begin",
        "            logic [2:0]  group;",
        "            logic        single, double;",
        "            logic [16:0] multiple;",
        "",
        "            group       = recoded[2*i +: 3];",
        "            single      = group[0] ^ group[1];",
        "            double      = (group == 3'b011) || (group == 3'b100);",
        "            negative[i] = group[2] && !(group[1] && group[0]);",
        "            multiple    = (single ? {multiplicand[15], multiplicand}",
        "                                  : double ? {multiplicand, 1'b0} : 17'd0)",
        "                          ^ {17{negative[i]}};",
        "            rows[17*i +: 17] = {~multiple[16], multiple[15:0]};",
        "        end",
    ]
    for number, fulls, halves in stages:
        lines += ["", f"        // stage {number}"]
        if fulls:
            x, y, z = (concatenation([adder[i] for adder in fulls]) for i in range(3))
            lines += [
                f"        sum{number}   = {x}",
                f"                 ^ {y}",
                f"                 ^ {z};",
                f"        carry{number} = {x} & {y}",
                f"                 | {x} & {z}",
                f"                 | {y} & {z};",
            ]
        if halves:
            x, y = (concatenation([adder[i] for adder in halves]) for i in range(2))
            lines += [
                f"        half_sum{number}   = {x} ^ {y};",
                f"        half_carry{number} = {x} & {y};",
            ]
    first = [bits[0] if bits else "1'b0" for bits in final]
    second = [bits[1] if len(bits) > 1 else "1'b0" for bits in final]
    lines += [
        "",
        f"        return {concatenation(first)}",
        f"             + {concatenation(second)};",
        "    endfunction",
        "",
    ]
    return lines


def module():
    lines = [
        "// Generated by rtl/fercal_mul_gen.py; change the generator, not this file.",
        "// Signed 16 x 14 multiply-add a*b + c, radix-4 Booth, with the partial-product bits below",
        "// column DROP left out and a Dadda tree of full adders for each DROP the filter uses. c",
        "// joins the tree, so it costs no carry-propagate adder. The sign bit of every row is",
        "// inverted and one constant takes the sign extension back; the same constant adds the",
        "// mean of the bits left out. b is recoded, so a late operand belongs on a.",
        "`timescale 1ns/1ps",
        "",
        "module fercal_mul #(",
        "    parameter int DROP = 12",
        ") (",
        "    input  logic signed [15:0] a,",
        "    input  logic signed [13:0] b,",
        "    input  logic signed [29:0] c,",
        "    output logic signed [29:0] p",
        ");",
        "",
    ]
    for drop in DROPS:
        lines += function_of(drop)
    lines.append("    // A DROP without a tree names a module that does not exist.")
    for index, drop in enumerate(DROPS):
        keyword = "if" if index == 0 else "else if"
        lines += [
            f"    {keyword} (DROP == {drop}) begin : drop_{drop}",
            f"        assign p = signed'(sum_{drop}(a, b, c));",
            "    end",
        ]
    lines += [
        "    else begin : unsupported",
        "        fercal_mul_drop_not_generated missing ();",
        "    end",
        "",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    arguments.output.write_text(module())


if __name__ == "__main__":
    main()
