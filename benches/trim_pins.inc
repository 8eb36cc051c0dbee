* trim pins, each at 0 or vdd through 1 kOhm, as from a register on the macro's supply
.param code=32
etrim5 trim5_drive 0 vdd 0 {floor(code / 32) - 2 * floor(code / 64)}
etrim4 trim4_drive 0 vdd 0 {floor(code / 16) - 2 * floor(code / 32)}
etrim3 trim3_drive 0 vdd 0 {floor(code / 8) - 2 * floor(code / 16)}
etrim2 trim2_drive 0 vdd 0 {floor(code / 4) - 2 * floor(code / 8)}
etrim1 trim1_drive 0 vdd 0 {floor(code / 2) - 2 * floor(code / 4)}
etrim0 trim0_drive 0 vdd 0 {floor(code) - 2 * floor(code / 2)}
rtrim5 trim5_drive trim5 1k
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k
