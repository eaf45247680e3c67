// Subcommand entry points; argv holds only the subcommand's own arguments.
#pragma once
namespace sv {
int cmd_layout(int argc, char** argv);
int cmd_place(int argc, char** argv);
int cmd_lef(int argc, char** argv);
int cmd_schematic(int argc, char** argv);
int cmd_bench(int argc, char** argv);
int cmd_train(int argc, char** argv);
int cmd_window(int argc, char** argv);
}  // namespace sv
