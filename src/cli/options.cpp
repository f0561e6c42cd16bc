// Command-line options
#include "cli/options.hpp"

#include <algorithm>

namespace acs::cli {

Options parse(int argc, char** argv, int first, const std::vector<std::string>& known)
{
    Options options;
    for (int index = first; index < argc; ++index) {
        std::string word = argv[index];
        if (word.rfind("-", 0) != 0) {
            options.words.push_back(word);
            continue;
        }
        if (std::find(known.begin(), known.end(), word) == known.end())
            throw UsageError("unknown option " + word);
        const bool next_is_option = index + 1 < argc && std::find(known.begin(), known.end(), argv[index + 1]) != known.end();
        if (index + 1 >= argc || next_is_option || argv[index + 1][0] == '\0')
            throw UsageError(word + " needs a value");
        if (options.values.count(word))
            throw UsageError(word + " given twice");
        options.values[word] = argv[++index];
    }
    return options;
}

std::string value(const Options& options, const std::string& key, const std::string& fallback)
{
    auto found = options.values.find(key);
    return found == options.values.end() ? fallback : found->second;
}

}  // namespace acs::cli
