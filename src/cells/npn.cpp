// npn13G2 device cell
#include "cells/npn.hpp"

#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace acs::cells {

NpnCell load_npn(const std::string& folder, int nx)
{
    const std::string stem = folder + "/npn13G2_nx" + std::to_string(nx);
    std::ifstream input(stem + ".txt");
    if (!input)
        throw std::runtime_error("no device cell " + stem + ".txt; make it with: make devices NX=" + std::to_string(nx));

    NpnCell npn;
    std::map<std::string, geom::Box*> boxes{
        {"trans", &npn.trans}, {"ring", &npn.ring}, {"ring_hole", &npn.ring_hole}, {"psd", &npn.psd},
        {"collector", &npn.collector}, {"base", &npn.base}, {"emitter", &npn.emitter}};
    std::map<std::string, bool> seen;

    // Parse one record a line
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        std::istringstream words(line);
        std::string key;
        if (!(words >> key) || key[0] == '#')
            continue;
        auto garbled = [&] { return std::runtime_error(stem + ".txt:" + std::to_string(number) + ": garbled line: " + line); };
        if (key == "name") {
            if (!(words >> npn.name))
                throw garbled();
        } else if (key == "nx") {
            if (!(words >> npn.nx))
                throw garbled();
        } else if (key == "metal") {
            geom::Layer layer;
            geom::Box box;
            if (!(words >> layer.layer >> layer.datatype >> box.x0 >> box.y0 >> box.x1 >> box.y1))
                throw garbled();
            npn.metal.push_back({layer, box});
        } else if (boxes.count(key)) {
            geom::Box& box = *boxes[key];
            if (!(words >> box.x0 >> box.y0 >> box.x1 >> box.y1) || box.empty())
                throw garbled();
        } else {
            throw garbled();
        }
        std::string rest;
        if (words >> rest)
            throw garbled();
        seen[key] = true;
    }
    for (const auto& [key, box] : boxes)
        if (!seen[key])
            throw std::runtime_error(stem + ".txt: no " + key + " record");
    if (npn.nx != nx || npn.name.empty())
        throw std::runtime_error(stem + ".txt: describes another device cell");

    npn.gds = stem + ".gds";
    npn.structures = gds::closure(gds::read_structures(npn.gds), npn.name);
    return npn;
}

}  // namespace acs::cells
