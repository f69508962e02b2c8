"""Types out sram_array.sp and sram_column.sp, the schematics of the drawn
array and column block, beside itself."""
from pathlib import Path

ROWS = 16
COLUMNS = 16
HERE = Path(__file__).resolve().parent

def sram_array():
    """The drawn block: cells and precharge with no wire estimate, since the
    extracted layout carries its own wires. Instance xcell_r{row}_c{column}
    and xprecharge_c{column}."""
    bitlines = " ".join(f"bl{c}" for c in range(COLUMNS))
    complements = " ".join(f"blb{c}" for c in range(COLUMNS))
    word_lines = " ".join(f"wl{r}" for r in range(ROWS))
    lines = ["* written by cells/spice/regular.py",
             f".subckt sram_array {bitlines} {complements} {word_lines} pre_n vdd vss", ""]
    for c in range(COLUMNS):
        lines.append(f"xprecharge_c{c} bl{c} blb{c} pre_n vdd precharge")
    lines.append("")
    lines.append("* cells, row 0 beside the sense amplifier and write driver")
    for r in range(ROWS):
        for c in range(COLUMNS):
            lines.append(f"xcell_r{r}_c{c} bl{c} blb{c} wl{r} vdd vss bitcell")
    lines.append(".ends sram_array")
    return "\n".join(lines) + "\n"


def sram_column():
    """The column block: the array with a sense amplifier and a write driver
    under each column. Instance xarray, xsense{column} and xwrite{column}."""
    bitlines = " ".join(f"bl{c}" for c in range(COLUMNS))
    complements = " ".join(f"blb{c}" for c in range(COLUMNS))
    word_lines = " ".join(f"wl{r}" for r in range(ROWS))
    data = " ".join(f"d{c}" for c in range(COLUMNS))
    outputs = " ".join(f"dout{c}" for c in range(COLUMNS))
    lines = ["* written by cells/spice/regular.py",
             f".subckt sram_column {word_lines} pre_n sae wen weak {data} {outputs} vdd vss", "",
             f"xarray {bitlines} {complements} {word_lines} pre_n vdd vss sram_array", ""]
    for c in range(COLUMNS):
        lines.append(f"xsense{c} bl{c} blb{c} sae dout{c} vdd vss sense_amp")
        lines.append(f"xwrite{c} bl{c} blb{c} d{c} wen weak vdd vss write_driver")
    lines.append(".ends sram_column")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "sram_array.sp").write_text(sram_array())
    (HERE / "sram_column.sp").write_text(sram_column())
