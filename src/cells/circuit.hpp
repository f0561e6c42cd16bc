// Cell circuits
#pragma once

#include <string>
#include <vector>

namespace acs::cells {

enum class Direction { Input, Output, InOut, Power, Ground };

struct Port {
    std::string name;
    Direction direction;
};

// One device a line of the CDL: name, nodes, model and parameters as written. The kit's devices
// are subcircuits, so each name carries the X prefix.
struct Device {
    std::string name;                      // XMN1, XQ1
    std::vector<std::string> nodes;
    std::string model;
    std::vector<std::pair<std::string, std::string>> parameters;
};

struct Instance {
    std::string name;                      // without the X prefix
    std::string cell;
    std::vector<std::string> nodes;        // in the order of the cell's ports
};

struct Circuit {
    std::string name;
    std::vector<Port> ports;
    std::vector<Device> devices;
    std::vector<Instance> instances;
};

}  // namespace acs::cells
