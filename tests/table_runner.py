# Table script runner

import subprocess
import sys


# Write the limits and values, then run the script on them
def run_table(script, tmp_path, limits, rows, arguments=()):
    config = tmp_path / "signoff" / "block.toml"
    config.parent.mkdir(exist_ok=True)
    config.write_text(limits)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    result = subprocess.run([sys.executable, str(script), str(values), str(config), *arguments],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result
